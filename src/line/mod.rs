pub mod net;
pub mod network;
pub mod reduce;
pub mod write;

use crate::corner::Corner;
use crate::kit::Kit;
use crate::stack::Stack;
use anyhow::{bail, Context, Result};
use net::{Net, PerLength};
use network::Network;
use reduce::{Choice, Drive};
use std::path::{Path, PathBuf};

/// A net reduced at one corner and slew, with the files written for it.
pub struct Reduced {
    pub per: PerLength,
    pub choice: Choice,
    pub network: Network,
    pub spef: PathBuf,
    pub spice: PathBuf,
    pub subcircuit: String,
}

pub fn subcircuit_name(net: &Net) -> String {
    format!("line_{}", net.name)
}

/// The slew that K is chosen at: the caller's, else the net's own.
pub fn slew_ps(net: &Net, given: Option<f64>) -> Result<f64> {
    match given.or(net.slew_ps) {
        Some(slew) if slew > 0.0 && slew.is_finite() => Ok(slew),
        Some(slew) => bail!("net {}: slew {slew} ps is not a positive time", net.name),
        None => bail!("net {}: no slew is given, and the net sets no slew_ps", net.name),
    }
}

/// Chooses K at each corner, builds the pi ladder and writes NAME.CORNER.spef and NAME.CORNER.sp into `folder`.
pub fn reduce(kit: &Kit, stack: &Stack, net: &Net, corners: &[Corner], slew_ps: f64, folder: &Path) -> Result<Vec<Reduced>> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let figures = net.per_length(kit, stack, corners)?;
    let mut reduced = Vec::new();
    for (corner, per) in corners.iter().zip(figures) {
        let drive = Drive { vdd: corner.vdd, slew_ps };
        let choice = reduce::sections(net, &per, &drive).with_context(|| format!("net {} at {}", net.name, corner.name))?;
        let network = Network::ladder(net, &per, choice.sections)?;
        let subcircuit = subcircuit_name(net);
        let spef = folder.join(format!("{}.{}.spef", net.name, corner.name));
        let spice = folder.join(format!("{}.{}.sp", net.name, corner.name));
        write_new(&spef, &write::spef(&network, &format!("path_{}", net.name)))?;
        write_new(&spice, &write::spice(&network, &subcircuit))?;
        reduced.push(Reduced { per, choice, network, spef, spice, subcircuit });
    }
    Ok(reduced)
}

/// Written to a temporary name and renamed, so a failed run leaves no partial file.
pub fn write_new(path: &Path, text: &str) -> Result<()> {
    let temporary = path.with_extension(format!("{}.tmp", std::process::id()));
    std::fs::write(&temporary, text).with_context(|| format!("cannot write {}", temporary.display()))?;
    std::fs::rename(&temporary, path).with_context(|| format!("cannot rename {}", temporary.display()))
}
