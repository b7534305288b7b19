pub mod def;
pub mod reference;
pub mod spef;

use crate::cache;
use crate::corner::{Corner, Variant};
use crate::kit::Kit;
use anyhow::{bail, Context, Result};
use std::fs;
use std::path::PathBuf;
use std::process::Command;

pub const SCRIPT_PATH: &str = "rcx/extract.tcl";


/// The file names' corner word: the nominal rules at tt, max at ss and min at ff.
pub fn rules_corner(corner: &Corner) -> &'static str {
    match corner.variant {
        Variant::Nominal => "nom",
        Variant::Hrhc => "max",
        Variant::Lrlc => "min",
    }
}

/// The kit's Calibre-derived OpenRCX rules of a corner.
pub fn rules_file(kit: &Kit, corner: &Corner) -> PathBuf {
    kit.root.join(format!("libs.tech/openlane/rules.openrcx.{}.{}.calibre", kit.name, rules_corner(corner)))
}

/// The technology LEF of a corner.
pub fn tech_lef(kit: &Kit, corner: &Corner) -> PathBuf {
    kit.root.join(format!("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__{}.tlef", rules_corner(corner)))
}

/// The SPEF that OpenROAD writes for a DEF at a corner, read.
pub fn extract(kit: &Kit, corner: &Corner, def_text: &str) -> Result<spef::Spef> {
    let (name, text) = extract_text(kit, corner, def_text)?;
    spef::parse(&name, &text)
}

/// The SPEF text that OpenROAD writes for a DEF at a corner, with a name for messages, from the cache when it holds it.
/// The key is the script, the DEF, the LEF and the rules file. A SPEF that does not read is never stored.
pub fn extract_text(kit: &Kit, corner: &Corner, def_text: &str) -> Result<(String, String)> {
    let lef = tech_lef(kit, corner);
    let rules = rules_file(kit, corner);
    let script = fs::canonicalize(SCRIPT_PATH).with_context(|| format!("cannot find {SCRIPT_PATH} below the working folder"))?;
    let script_text = fs::read(&script).with_context(|| format!("cannot read {}", script.display()))?;
    let lef_text = fs::read(&lef).with_context(|| format!("cannot read {}", lef.display()))?;
    let rules_text = fs::read(&rules).with_context(|| format!("cannot read {}", rules.display()))?;
    let key = cache::sha256_hex(&[&script_text, def_text.as_bytes(), &lef_text, &rules_text]);
    let label = format!("build/cache/rcx/{key}.json");
    if let Some(text) = cache::load::<String>("rcx", &key) {
        return Ok((label, text));
    }

    // run folder
    let run = cache::run_folder("rcx", &key)?;
    fs::write(run.join("lines.def"), def_text).with_context(|| format!("cannot write {}", run.join("lines.def").display()))?;

    // openroad
    let (status, printed, log) = cache::run_logged(
        "openroad",
        Command::new("openroad")
            .args(["-no_init", "-no_splash", "-threads", "1", "-exit"])
            .arg(&script)
            .env("LEF", &lef)
            .env("RULES", &rules)
            .env("DEF", "lines.def")
            .env("SPEF", "lines.spef"),
        &run,
    )?;
    if !status.success() || printed.lines().any(|line| line.starts_with("[ERROR")) {
        bail!("openroad exited with {status} on {} (see {}): {}", run.join("lines.def").display(), log.display(), cache::last_line(&printed));
    }
    let path = run.join("lines.spef");
    let text = fs::read_to_string(&path).with_context(|| format!("openroad wrote no {} (see {})", path.display(), log.display()))?;
    spef::parse(&path.display().to_string(), &text)?;
    cache::store("rcx", &key, &text)?;
    Ok((path.display().to_string(), text))
}
