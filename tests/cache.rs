use anrc::cache::{entry_path, load, store};

#[test]
fn threads_storing_one_key_all_succeed() {
    let key = format!("concurrent-{}", std::process::id());
    let _ = std::fs::remove_file(entry_path("test", &key));
    let key_ref = key.as_str();
    std::thread::scope(|scope| {
        let workers: Vec<_> = (0..8usize).map(|value| scope.spawn(move || store("test", key_ref, &value))).collect();
        for worker in workers {
            worker.join().unwrap().unwrap();
        }
    });
    let value: usize = load("test", &key).expect("one of the writes is stored");
    assert!(value < 8);
    let _ = std::fs::remove_file(entry_path("test", &key));
}

#[test]
fn an_entry_with_another_key_is_discarded() {
    let key = format!("mismatch-{}", std::process::id());
    store("test", &key, &5usize).unwrap();
    let path = entry_path("test", &key);
    let text = std::fs::read_to_string(&path).unwrap().replace(&key, "another");
    std::fs::write(&path, text).unwrap();
    assert_eq!(load::<usize>("test", &key), None);
    assert!(!path.exists());
}
