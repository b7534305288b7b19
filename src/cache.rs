use anyhow::{Context, Result};
use serde::{de::DeserializeOwned, Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

static WRITES: AtomicUsize = AtomicUsize::new(0);

pub fn build_dir() -> PathBuf {
    PathBuf::from("build")
}

pub fn sha256_hex(parts: &[&[u8]]) -> String {
    let mut hasher = Sha256::new();
    for part in parts {
        hasher.update((part.len() as u64).to_le_bytes());
        hasher.update(part);
    }
    hasher.finalize().iter().map(|byte| format!("{byte:02x}")).collect()
}

pub fn file_sha256(path: &Path) -> Result<String> {
    let bytes = fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    Ok(sha256_hex(&[&bytes]))
}

#[derive(Serialize, Deserialize)]
struct Entry<T> {
    key: String,
    value: T,
}

/// A value stored as build/cache/KIND/KEY.json, or None when there is no sound entry.
/// An entry that does not parse, or whose stored key differs from its name, is removed.
pub fn load<T: DeserializeOwned>(kind: &str, key: &str) -> Option<T> {
    let path = entry_path(kind, key);
    let text = fs::read_to_string(&path).ok()?;
    match serde_json::from_str::<Entry<T>>(&text) {
        Ok(entry) if entry.key == key => Some(entry.value),
        _ => {
            let _ = fs::remove_file(&path);
            None
        }
    }
}

/// Written to a temporary name and renamed, so an interrupted run leaves no entry.
pub fn store<T: Serialize>(kind: &str, key: &str, value: &T) -> Result<()> {
    let path = entry_path(kind, key);
    let folder = path.parent().expect("cache entries live in a folder");
    fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    // threads of one process can store the same key at once, so each write has a name of its own
    let temporary = folder.join(format!(".{key}.{}.{}.tmp", std::process::id(), WRITES.fetch_add(1, Ordering::Relaxed)));
    let text = serde_json::to_string_pretty(&Entry { key: key.to_string(), value })?;
    fs::write(&temporary, text).with_context(|| format!("cannot write {}", temporary.display()))?;
    fs::rename(&temporary, &path).with_context(|| format!("cannot rename {}", temporary.display()))?;
    Ok(())
}

pub fn entry_path(kind: &str, key: &str) -> PathBuf {
    build_dir().join("cache").join(kind).join(format!("{key}.json"))
}
