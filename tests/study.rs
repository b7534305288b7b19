use anrc::study::{median, replace_generated, BEGIN, END};

#[test]
fn generated_text_replaces_only_the_region() {
    let text = format!("Title\n=====\n\nprose before\n\n{BEGIN}\n\nold table\n\n{END}\n\nprose after\n");
    let replaced = replace_generated("doc.rst", &text, "new table\n").unwrap();
    assert_eq!(replaced, format!("Title\n=====\n\nprose before\n\n{BEGIN}\n\nnew table\n\n{END}\n\nprose after\n"));
    assert_eq!(replace_generated("doc.rst", &replaced, "new table\n").unwrap(), replaced);
}

#[test]
fn missing_or_disordered_markers_fail() {
    for text in [
        format!("prose\n{BEGIN}\nold\n"),
        format!("prose\nold\n{END}\n"),
        format!("{END}\nold\n{BEGIN}\n"),
        format!("{BEGIN}\n{END}\n{BEGIN}\n{END}\n"),
        String::new(),
    ] {
        let error = replace_generated("doc.rst", &text, "new\n").unwrap_err().to_string();
        assert!(error.contains("doc.rst") && error.contains("markers"), "{error}");
    }
}

#[test]
fn signed_median_in_both_orders() {
    assert_eq!(median(&[3.0, -5.0, 1.0]), Some(1.0));
    assert_eq!(median(&[1.0, -5.0, 3.0]), Some(1.0));
    assert_eq!(median(&[-2.0, 4.0, -6.0, 8.0]), Some(1.0));
    assert_eq!(median(&[8.0, -6.0, 4.0, -2.0]), Some(1.0));
    assert_eq!(median(&[]), None);
    assert_eq!(median(&[1.0, f64::NAN]), None);
}
