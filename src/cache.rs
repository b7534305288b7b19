use anyhow::{bail, Context, Result};
use serde::{de::DeserializeOwned, Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};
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
    load_in(&build_dir(), kind, key)
}

pub fn load_in<T: DeserializeOwned>(build: &Path, kind: &str, key: &str) -> Option<T> {
    read_in(build, kind, key).ok().flatten()
}

/// The entry, None when there is none, or why it was removed.
pub fn read_in<T: DeserializeOwned>(build: &Path, kind: &str, key: &str) -> std::result::Result<Option<T>, String> {
    let path = entry_path_in(build, kind, key);
    let Ok(text) = fs::read_to_string(&path) else { return Ok(None) };
    let reason = match serde_json::from_str::<Entry<T>>(&text) {
        Ok(entry) if entry.key == key => return Ok(Some(entry.value)),
        Ok(entry) => format!("it holds the key {}", entry.key),
        Err(error) => format!("it does not parse: {error}"),
    };
    let _ = fs::remove_file(&path);
    Err(reason)
}

/// Written to a temporary name and renamed, so an interrupted run leaves no entry.
pub fn store<T: Serialize>(kind: &str, key: &str, value: &T) -> Result<()> {
    store_in(&build_dir(), kind, key, value)
}

pub fn store_in<T: Serialize>(build: &Path, kind: &str, key: &str, value: &T) -> Result<()> {
    let path = entry_path_in(build, kind, key);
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
    entry_path_in(&build_dir(), kind, key)
}

pub fn entry_path_in(build: &Path, kind: &str, key: &str) -> PathBuf {
    build.join("cache").join(kind).join(format!("{key}.json"))
}

static RUNS: AtomicUsize = AtomicUsize::new(0);

/// A fresh run folder build/runs/KIND/KEY.PROCESS.N. Two workers can miss the same entry at once,
/// so each run takes a folder of its own.
pub fn run_folder(kind: &str, key: &str) -> Result<PathBuf> {
    let run = build_dir().join("runs").join(kind).join(format!("{key}.{}.{}", std::process::id(), RUNS.fetch_add(1, Ordering::Relaxed)));
    if run.exists() {
        fs::remove_dir_all(&run).with_context(|| format!("cannot clear {}", run.display()))?;
    }
    fs::create_dir_all(&run).with_context(|| format!("cannot create {}", run.display()))?;
    Ok(run)
}

/// Runs a tool in its run folder with no input and writes what it printed to TOOL.log there.
/// Returns the exit status, the printed text and the log's path.
pub fn run_logged(tool: &str, command: &mut Command, run: &Path) -> Result<(ExitStatus, String, PathBuf)> {
    let output = match command.current_dir(run).stdin(Stdio::null()).output() {
        Ok(output) => output,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => bail!("{tool} is not on PATH"),
        Err(error) => return Err(error).with_context(|| format!("cannot start {tool}")),
    };
    let log = run.join(format!("{tool}.log"));
    let printed = [output.stdout.as_slice(), output.stderr.as_slice()].concat();
    fs::write(&log, &printed).with_context(|| format!("cannot write {}", log.display()))?;
    Ok((output.status, String::from_utf8_lossy(&printed).into_owned(), log))
}

/// The last line of a tool's output that is not blank.
pub fn last_line(text: &str) -> &str {
    text.lines().rev().find(|line| !line.trim().is_empty()).unwrap_or("")
}
