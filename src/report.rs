use crate::corner::Corner;
use crate::field::matrix::CapMatrix;
use crate::sample::snap;
use crate::stack::ratio::Ratios;
use crate::stack::Stack;
use anyhow::{Context, Result};
use std::fmt::Write;
use std::path::Path;

pub fn stack_table(stack: &Stack) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "nominal stack, variant {} of kit {}, on which every corner is solved", stack.variant.label(), stack.kit);
    let _ = writeln!(text, "{:<14} {:>9} {:>9} {:>10} {:>10}", "band", "bottom um", "top um", "eps vert", "eps lat");
    for band in &stack.bands {
        let top = if band.top < crate::stack::OPEN_TOP { format!("{:.4}", band.top) } else { "-".to_string() };
        let _ = writeln!(text, "{:<14} {:>9.4} {:>9} {:>10.4} {:>10.4}", band.name, band.bottom, top, band.eps_vertical, band.eps_lateral);
    }
    for (layer, reason) in &stack.unfitted {
        let _ = writeln!(text, "{layer} has no lateral root: {reason}");
    }
    let _ = writeln!(text, "{:<6} {:>9} {:>9} {:>10} {:>14} {:>9} {:>15}", "layer", "min w um", "min s um", "mohm/sq", "sidewall aF/um", "offset um", "perimeter aF/um");
    for layer in &stack.layers {
        let _ = writeln!(
            text,
            "{:<6} {:>9.3} {:>9.3} {:>10.1} {:>14.2} {:>9.3} {:>15.2}",
            layer.name, layer.min_width, layer.min_spacing, layer.sheet_resistance, layer.sidewall_cap, layer.sidewall_offset, layer.perimeter_cap
        );
    }
    let _ = writeln!(text, "{:<12} {:>16} {:>16} {:>9}", "overlap", "tech aF/um2", "predicted aF/um2", "error %");
    for overlap in stack.overlap_predictions() {
        let _ = writeln!(
            text,
            "{:<12} {:>16.3} {:>16.3} {:>9.2}",
            format!("{}/{}", overlap.upper, overlap.lower),
            overlap.tech_file,
            overlap.predicted,
            100.0 * (overlap.predicted - overlap.tech_file) / overlap.tech_file
        );
    }
    text.push('\n');
    text
}

/// Each layer's ratios at a corner: Cc at minimum and four times minimum spacing, and a single line's Cg at minimum width,
/// from `singles` as (layer, width, nominal Cg).
pub fn ratio_table(corner: &Corner, ratios: &Ratios, singles: &[(String, f64, f64)]) -> Result<String> {
    let mut text = String::new();
    let _ = writeln!(text, "corner {} variant {}, ratios to the nominal variant", corner.name, ratios.variant.label());
    let _ = writeln!(text, "{:<6} {:>12} {:>12} {:>14} {:>10}", "layer", "Cc at 1x s", "Cc at 4x s", "Cg single 1x w", "mohm/sq");
    for layer in &ratios.nominal {
        let (_, width, cg) = singles
            .iter()
            .find(|(name, _, _)| name == &layer.name)
            .with_context(|| format!("no single line of {} was solved", layer.name))?;
        let spacing = snap(layer.min_spacing);
        let _ = writeln!(
            text,
            "{:<6} {:>12.4} {:>12.4} {:>14.4} {:>10.1}",
            layer.name,
            ratios.coupling(&layer.name, spacing)?,
            ratios.coupling(&layer.name, snap(4.0 * layer.min_spacing))?,
            ratios.ground(&layer.name, *width, *cg)? / cg,
            ratios.sheet_resistance(&layer.name)?
        );
    }
    text.push('\n');
    Ok(text)
}

/// An array's centre line: Cg, Cc to each neighbour and Ct (aF/um).
pub fn centre_line(matrix: &CapMatrix, centre: usize) -> String {
    let name = &matrix.names[centre];
    let mut text = format!("centre line {name}: Cg {:.3}", matrix.ground[centre]);
    for neighbour in [centre.checked_sub(1), Some(centre + 1).filter(|index| *index < matrix.names.len())].into_iter().flatten() {
        let _ = write!(text, ", Cc to {} {:.3}", matrix.names[neighbour], matrix.coupling[centre][neighbour]);
    }
    let _ = writeln!(text, ", Ct {:.3} aF/um", matrix.total[centre]);
    text
}

pub fn matrix_table(source: &str, corner: &Corner, matrix: &CapMatrix) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "{source} at {} {}, aF/um", corner.name, corner.variant.label());
    let _ = write!(text, "{:<10} {:>10} {:>10}", "conductor", "Ct", "Cg");
    for name in &matrix.names {
        let _ = write!(text, " {:>10}", format!("Cc {name}"));
    }
    text.push('\n');
    for (i, name) in matrix.names.iter().enumerate() {
        let _ = write!(text, "{:<10} {:>10.3} {:>10.3}", name, matrix.total[i], matrix.ground[i]);
        for j in 0..matrix.names.len() {
            if i == j {
                let _ = write!(text, " {:>10}", "-");
            } else {
                let _ = write!(text, " {:>10.3}", matrix.coupling[i][j]);
            }
        }
        text.push('\n');
    }
    let _ = writeln!(
        text,
        "balance {:.2e} ppm, asymmetry {:.2e} ppm, {} nodes, {} iterations\n",
        matrix.worst_balance_ppm(),
        matrix.asymmetry_ppm(),
        matrix.nodes,
        matrix.iterations
    );
    text
}

/// Bins of 2% from -20% to 20%, with everything beyond in the end bins.
pub const BIN_PCT: f64 = 2.0;
pub const BINS: usize = 20;

pub fn bin_counts(errors_pct: &[f64]) -> Vec<usize> {
    let mut counts = vec![0; BINS];
    for error in errors_pct {
        let position = ((error + BIN_PCT * BINS as f64 / 2.0) / BIN_PCT).floor();
        let index = position.clamp(0.0, (BINS - 1) as f64) as usize;
        counts[index] += 1;
    }
    counts
}

pub fn histogram_text(title: &str, errors_pct: &[f64]) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "# {title}: signed error (anrc - Magic)/Magic, {} values", errors_pct.len());
    let half = BIN_PCT * BINS as f64 / 2.0;
    for (index, count) in bin_counts(errors_pct).iter().enumerate() {
        let low = -half + index as f64 * BIN_PCT;
        let label = match index {
            0 => format!("< {:+.0}%", low + BIN_PCT),
            last if last == BINS - 1 => format!(">= {low:+.0}%"),
            _ => format!("{low:+.0}% to {:+.0}%", low + BIN_PCT),
        };
        let _ = writeln!(text, "# {label:>14} | {}", "#".repeat(*count));
    }
    text
}

/// Bar charts of the histograms side by side, as a greyscale PNG.
pub fn histogram_png(path: &Path, histograms: &[(String, Vec<f64>)]) -> Result<()> {
    const BAR: u32 = 8;
    const HEIGHT: u32 = 120;
    const MARGIN: u32 = 10;
    let panel = BAR * BINS as u32 + 2 * MARGIN;
    let width = panel * histograms.len().max(1) as u32;
    let height = HEIGHT + 2 * MARGIN;
    let mut pixels = vec![255u8; (width * height) as usize];
    for (number, (_, errors)) in histograms.iter().enumerate() {
        let counts = bin_counts(errors);
        let largest = counts.iter().copied().max().unwrap_or(0).max(1);
        let origin = number as u32 * panel + MARGIN;
        for x in 0..BAR * BINS as u32 {
            pixels[((HEIGHT + MARGIN) * width + origin + x) as usize] = 0;
        }
        let zero = origin + BAR * BINS as u32 / 2;
        for y in MARGIN..HEIGHT + MARGIN {
            pixels[(y * width + zero) as usize] = 128;
        }
        for (index, count) in counts.iter().enumerate() {
            let bar = (*count as u32 * HEIGHT) / largest as u32;
            for y in HEIGHT + MARGIN - bar..HEIGHT + MARGIN {
                for x in 1..BAR - 1 {
                    pixels[(y * width + origin + index as u32 * BAR + x) as usize] = 60;
                }
            }
        }
    }
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    let file = std::fs::File::create(path).with_context(|| format!("cannot write {}", path.display()))?;
    let mut encoder = png::Encoder::new(std::io::BufWriter::new(file), width, height);
    encoder.set_color(png::ColorType::Grayscale);
    encoder.set_depth(png::BitDepth::Eight);
    let mut writer = encoder.write_header().with_context(|| format!("cannot write {}", path.display()))?;
    writer.write_image_data(&pixels).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(())
}

/// Per corner: K, the line's totals and the far-end figures of the distributed and the reduced line.
pub fn line_table(net: &crate::line::net::Net, slew_ps: f64, corners: &[Corner], reduced: &[crate::line::Reduced]) -> String {
    let mut text = format!("net {} on {}, {} um, K chosen at a {slew_ps} ps edge against {} segments\n", net.name, net.layer, net.length_um, net.segments);
    let _ = writeln!(
        text,
        "corner   K  capped   victim R ohm  Cg fF  Cc fF  peak mV (M, K)     width ps (M, K)      delay ps (M, K)      files"
    );
    for (corner, line) in corners.iter().zip(reduced) {
        let network = &line.network;
        let coupling: f64 = (1..network.wires.len()).map(|other| network.coupling_total(0, other)).sum();
        let (distributed, chosen) = (&line.choice.distributed, &line.choice.reduced);
        let _ = writeln!(
            text,
            "{:<6} {:>3}  {:<6} {:>13.1} {:>6.2} {:>6.2}  {:>7.2} {:>7.2}  {:>9.2} {:>9.2}  {:>9.2} {:>9.2}  {}",
            corner.name,
            line.choice.sections,
            if line.choice.capped { "yes" } else { "no" },
            network.resistance_total(0),
            network.ground_total(0) * 1e15,
            coupling * 1e15,
            distributed.peak_v * 1e3,
            chosen.peak_v * 1e3,
            distributed.width_s * 1e12,
            chosen.width_s * 1e12,
            distributed.delay_s * 1e12,
            chosen.delay_s * 1e12,
            line.spef.display()
        );
    }
    text
}
