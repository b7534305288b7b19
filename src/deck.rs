use anyhow::{bail, Result};

/// A deck template with every {{NAME}} replaced; a placeholder left unfilled is an error.
pub fn fill(template_file: &str, template: &str, fields: &[(&str, String)]) -> Result<String> {
    let mut text = template.to_string();
    for (name, value) in fields {
        text = text.replace(&format!("{{{{{name}}}}}"), value);
    }
    if let Some(start) = text.find("{{") {
        let rest = &text[start..];
        let name = &rest[..rest.find("}}").map_or(rest.len(), |end| end + 2)];
        bail!("{template_file} has a placeholder {name} that render does not fill");
    }
    Ok(text)
}
