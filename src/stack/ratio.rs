use super::{Layer, Stack};
use crate::corner::Variant;
use crate::field::matrix::CapMatrix;
use crate::field::section::Section;
use crate::kit::Kit;
use anyhow::{bail, Context, Result};

/// A wire corner as the tech file's ratios between its variant and the nominal one.
/// The field is solved on the nominal stack only, because the (hrhc) and (lrlc) tables
/// describe no single dielectric stack.
#[derive(Clone, Debug)]
pub struct Ratios {
    pub variant: Variant,
    pub nominal: Vec<Layer>,
    pub corner: Vec<Layer>,
}

impl Ratios {
    pub fn read(kit: &Kit, variant: Variant) -> Result<Ratios> {
        let nominal = Stack::read(kit, Variant::Nominal)?.layers;
        let corner = if variant == Variant::Nominal { nominal.clone() } else { Stack::read_layers(kit, variant)? };
        Ok(Ratios { variant, nominal, corner })
    }

    fn pair(&self, layer: &str) -> Result<(&Layer, &Layer)> {
        let find = |layers: &'_ [Layer]| layers.iter().position(|candidate| candidate.name == layer);
        match (find(&self.nominal), find(&self.corner)) {
            (Some(nominal), Some(corner)) => Ok((&self.nominal[nominal], &self.corner[corner])),
            _ => bail!("layer {layer} has no rules in variant () and {}", self.variant.label()),
        }
    }

    /// sidewall_v(s)/sidewall_nom(s) at edge spacing s.
    pub fn coupling(&self, layer: &str, spacing: f64) -> Result<f64> {
        let (nominal, corner) = self.pair(layer)?;
        Ok(corner.sidewall_coupling(spacing) / nominal.sidewall_coupling(spacing))
    }

    /// Cg of a line of bottom width W at this corner from its nominal Cg: the plate part
    /// follows the area rule and the rest, the fringe that neighbours may shield, the perimeter rule.
    pub fn ground(&self, layer: &str, width: f64, nominal_cg: f64) -> Result<f64> {
        let (nominal, corner) = self.pair(layer)?;
        let plate = nominal.area_cap * width;
        Ok(corner.area_cap * width + (nominal_cg - plate) * corner.perimeter_cap / nominal.perimeter_cap)
    }

    pub fn sheet_resistance(&self, layer: &str) -> Result<f64> {
        Ok(self.pair(layer)?.1.sheet_resistance)
    }

    /// The matrix of a section at this corner from its solved nominal matrix; Ct is the sum of the scaled parts.
    /// Balance and symmetry are judged on the nominal matrix, before this.
    pub fn scale(&self, section: &Section, nominal: &CapMatrix) -> Result<CapMatrix> {
        let conductors = &section.conductors;
        if conductors.len() != nominal.names.len() {
            bail!("the matrix holds {} conductors and the section {}", nominal.names.len(), conductors.len());
        }
        if self.variant == Variant::Nominal {
            return Ok(nominal.clone());
        }
        {
            if let Some(other) = conductors.iter().find(|conductor| conductor.layer != conductors[0].layer) {
                bail!(
                    "the section has conductors on {} and {}, and a section on more than one layer has no ratio for its cross-layer terms, so it is solved at tt only and refused in variant {} (brief:multilayer-corners in signoff/pending)",
                    conductors[0].layer,
                    other.layer,
                    self.variant.label()
                );
            }
        }
        let mut scaled = nominal.clone();
        for (i, first) in conductors.iter().enumerate() {
            scaled.ground[i] = self
                .ground(&first.layer, first.width(), nominal.ground[i])
                .with_context(|| format!("conductor {}", first.name))?;
            for (j, second) in conductors.iter().enumerate() {
                if i == j {
                    continue;
                }
                let spacing = (second.left - first.right).max(first.left - second.right);
                scaled.coupling[i][j] = nominal.coupling[i][j] * self.coupling(&first.layer, spacing)?;
            }
            scaled.total[i] = scaled.ground[i] + scaled.coupling[i].iter().sum::<f64>();
        }
        Ok(scaled)
    }
}
