use anyhow::{bail, Result};
use std::path::{Path, PathBuf};

pub const DEFAULT_KIT: &str = "sky130A";

#[derive(Clone, Debug)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
}

impl Kit {
    pub fn from_env(name: &str) -> Result<Kit> {
        let Some(pdk_root) = std::env::var_os("PDK_ROOT") else {
            bail!("PDK_ROOT is not set, so kit {name} cannot be found");
        };
        Kit::at(Path::new(&pdk_root), name)
    }

    pub fn at(pdk_root: &Path, name: &str) -> Result<Kit> {
        let root = pdk_root.join(name);
        let kit = Kit { name: name.to_string(), root };
        for file in [kit.tech_file(), kit.tech_lef(), kit.magicrc()] {
            if !file.is_file() {
                bail!("kit {name}: {} is missing", file.display());
            }
        }
        Ok(kit)
    }

    pub fn tech_file(&self) -> PathBuf {
        self.root.join(format!("libs.tech/magic/{}.tech", self.name))
    }

    pub fn magicrc(&self) -> PathBuf {
        self.root.join(format!("libs.tech/magic/{}.magicrc", self.name))
    }

    /// the kit's standard cells as plain SPICE, without layout parasitics
    pub fn cell_netlist(&self) -> PathBuf {
        self.root.join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    }

    pub fn tech_lef(&self) -> PathBuf {
        self.root.join("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    }
}
