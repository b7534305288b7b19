use anyhow::{bail, Context, Result};
use std::path::Path;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Stroke {
    Solid,
    Dashed,
    Dotted,
}

#[derive(Clone, Debug)]
pub struct Series {
    pub points: Vec<(f64, f64)>,
    pub colour: [u8; 3],
    pub stroke: Stroke,
    pub markers: bool,
}

#[derive(Clone, Debug, Default)]
pub struct Plot {
    pub log_x: bool,
    pub log_y: bool,
    pub series: Vec<Series>,
}

pub const BLACK: [u8; 3] = [0, 0, 0];
pub const GREY: [u8; 3] = [140, 140, 140];
pub const BLUE: [u8; 3] = [31, 94, 180];
pub const RED: [u8; 3] = [200, 50, 40];
pub const GREEN: [u8; 3] = [40, 140, 60];
pub const ORANGE: [u8; 3] = [225, 135, 20];

const WIDTH: usize = 640;
const HEIGHT: usize = 440;
const LEFT: usize = 64;
const RIGHT: usize = 16;
const TOP: usize = 16;
const BOTTOM: usize = 36;
const GLYPH_SCALE: usize = 2;

/// Tick label glyphs, three pixels wide and five high, one bit row per entry.
const GLYPHS: [(char, [u8; 5]); 12] = [
    ('0', [0b111, 0b101, 0b101, 0b101, 0b111]),
    ('1', [0b010, 0b110, 0b010, 0b010, 0b111]),
    ('2', [0b111, 0b001, 0b111, 0b100, 0b111]),
    ('3', [0b111, 0b001, 0b111, 0b001, 0b111]),
    ('4', [0b101, 0b101, 0b111, 0b001, 0b001]),
    ('5', [0b111, 0b100, 0b111, 0b001, 0b111]),
    ('6', [0b111, 0b100, 0b111, 0b101, 0b111]),
    ('7', [0b111, 0b001, 0b010, 0b010, 0b010]),
    ('8', [0b111, 0b101, 0b111, 0b101, 0b111]),
    ('9', [0b111, 0b101, 0b111, 0b001, 0b111]),
    ('.', [0b000, 0b000, 0b000, 0b000, 0b010]),
    ('-', [0b000, 0b000, 0b111, 0b000, 0b000]),
];

struct Axis {
    low: f64,
    high: f64,
    log: bool,
    ticks: Vec<(f64, String)>,
}

fn label(value: f64, step: f64) -> String {
    let decimals = (-step.log10().floor()).max(0.0) as usize;
    let text = format!("{value:.decimals$}");
    if text.starts_with('-') && text[1..].chars().all(|character| character == '0' || character == '.') {
        text[1..].to_string()
    } else {
        text
    }
}

impl Axis {
    fn new(values: &[f64], log: bool) -> Result<Axis> {
        let usable: Vec<f64> = values.iter().copied().filter(|value| value.is_finite() && (!log || *value > 0.0)).collect();
        if usable.is_empty() {
            bail!("a plot axis has no value to draw");
        }
        let smallest = usable.iter().copied().fold(f64::INFINITY, f64::min);
        let largest = usable.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        if log {
            // ends on the nearest 1, 2 or 5 times a power of ten outside the data
            let steps = |value: f64| {
                let decade = value.log10().floor() as i32;
                [decade - 1, decade, decade + 1].into_iter().flat_map(|power| [1.0, 2.0, 5.0].map(|multiple| multiple * 10f64.powi(power))).collect::<Vec<f64>>()
            };
            let low = steps(smallest).into_iter().filter(|value| *value <= smallest * (1.0 + 1e-9)).fold(f64::NEG_INFINITY, f64::max);
            let high = steps(largest).into_iter().filter(|value| *value >= largest * (1.0 - 1e-9)).fold(f64::INFINITY, f64::min);
            let high = if high > low { high } else { 10.0 * low };
            let decades = (high / low).log10();
            let mut ticks = Vec::new();
            for power in low.log10().floor() as i32..=high.log10().ceil() as i32 {
                let multiples: &[f64] = if decades <= 2.5 { &[1.0, 2.0, 5.0] } else { &[1.0] };
                for multiple in multiples {
                    let value = multiple * 10f64.powi(power);
                    if value >= low * (1.0 - 1e-9) && value <= high * (1.0 + 1e-9) {
                        ticks.push((value.log10(), label(value, value)));
                    }
                }
            }
            return Ok(Axis { low: low.log10(), high: high.log10(), log, ticks });
        }
        let span = if largest > smallest { largest - smallest } else { largest.abs().max(1.0) };
        let rough = span / 5.0;
        let magnitude = 10f64.powf(rough.log10().floor());
        let step = [1.0, 2.0, 5.0, 10.0].iter().map(|multiple| multiple * magnitude).find(|step| *step >= rough).unwrap_or(10.0 * magnitude);
        let low = (smallest / step).floor() * step;
        let mut high = (largest / step).ceil() * step;
        if high <= low {
            high = low + step;
        }
        let count = ((high - low) / step).round() as usize;
        let ticks = (0..=count).map(|index| low + index as f64 * step).map(|value| (value, label(value, step))).collect();
        Ok(Axis { low, high, log, ticks })
    }

    fn fraction(&self, value: f64) -> Option<f64> {
        let value = if self.log {
            if !(value > 0.0) {
                return None;
            }
            value.log10()
        } else {
            value
        };
        value.is_finite().then(|| (value - self.low) / (self.high - self.low))
    }
}

struct Canvas {
    pixels: Vec<u8>,
}

impl Canvas {
    fn set(&mut self, x: i64, y: i64, colour: [u8; 3]) {
        if x < 0 || y < 0 || x >= WIDTH as i64 || y >= HEIGHT as i64 {
            return;
        }
        let index = 3 * (y as usize * WIDTH + x as usize);
        self.pixels[index..index + 3].copy_from_slice(&colour);
    }

    fn dot(&mut self, x: f64, y: f64, colour: [u8; 3]) {
        let (x, y) = (x.round() as i64, y.round() as i64);
        for (dx, dy) in [(0, 0), (1, 0), (0, 1), (1, 1)] {
            self.set(x + dx, y + dy, colour);
        }
    }

    fn text(&mut self, left: i64, top: i64, text: &str) {
        for (position, character) in text.chars().enumerate() {
            let Some((_, rows)) = GLYPHS.iter().find(|(glyph, _)| *glyph == character) else {
                continue;
            };
            for (row, bits) in rows.iter().enumerate() {
                for column in 0..3 {
                    if bits & (0b100 >> column) == 0 {
                        continue;
                    }
                    for sy in 0..GLYPH_SCALE {
                        for sx in 0..GLYPH_SCALE {
                            let x = left + ((position * 4 + column) * GLYPH_SCALE + sx) as i64;
                            let y = top + (row * GLYPH_SCALE + sy) as i64;
                            self.set(x, y, BLACK);
                        }
                    }
                }
            }
        }
    }
}

fn text_width(text: &str) -> i64 {
    (text.chars().count() * 4 * GLYPH_SCALE) as i64
}

/// Draws the series on linear or logarithmic axes fitted to the data, with numbered ticks, as an RGB PNG.
pub fn write(path: &Path, plot: &Plot) -> Result<()> {
    let xs: Vec<f64> = plot.series.iter().flat_map(|series| series.points.iter().map(|point| point.0)).collect();
    let ys: Vec<f64> = plot.series.iter().flat_map(|series| series.points.iter().map(|point| point.1)).collect();
    let x_axis = Axis::new(&xs, plot.log_x).with_context(|| format!("{}: x axis", path.display()))?;
    let y_axis = Axis::new(&ys, plot.log_y).with_context(|| format!("{}: y axis", path.display()))?;
    let mut canvas = Canvas { pixels: vec![255; 3 * WIDTH * HEIGHT] };
    let (inner_width, inner_height) = ((WIDTH - LEFT - RIGHT) as f64, (HEIGHT - TOP - BOTTOM) as f64);
    let to_pixel = |x: f64, y: f64| -> Option<(f64, f64)> {
        let (fx, fy) = (x_axis.fraction(x)?, y_axis.fraction(y)?);
        Some((LEFT as f64 + fx * inner_width, TOP as f64 + (1.0 - fy) * inner_height))
    };

    // grid and ticks
    let (bottom, right) = ((HEIGHT - BOTTOM) as i64, (WIDTH - RIGHT) as i64);
    for (value, text) in &x_axis.ticks {
        let x = (LEFT as f64 + (value - x_axis.low) / (x_axis.high - x_axis.low) * inner_width).round() as i64;
        for y in TOP as i64..bottom {
            canvas.set(x, y, [225, 225, 225]);
        }
        canvas.text(x - text_width(text) / 2, bottom + 8, text);
    }
    for (value, text) in &y_axis.ticks {
        let y = (TOP as f64 + (1.0 - (value - y_axis.low) / (y_axis.high - y_axis.low)) * inner_height).round() as i64;
        for x in LEFT as i64..right {
            canvas.set(x, y, [225, 225, 225]);
        }
        canvas.text(LEFT as i64 - 6 - text_width(text), y - 5, text);
    }
    for x in LEFT as i64..=right {
        canvas.set(x, TOP as i64, BLACK);
        canvas.set(x, bottom, BLACK);
    }
    for y in TOP as i64..=bottom {
        canvas.set(LEFT as i64, y, BLACK);
        canvas.set(right, y, BLACK);
    }

    // series
    for series in &plot.series {
        let pixels: Vec<Option<(f64, f64)>> = series.points.iter().map(|(x, y)| to_pixel(*x, *y)).collect();
        let mut travelled = 0.0;
        for pair in pixels.windows(2) {
            let (Some(start), Some(end)) = (pair[0], pair[1]) else {
                continue;
            };
            let length = (end.0 - start.0).hypot(end.1 - start.1);
            let steps = (2.0 * length).ceil().max(1.0) as usize;
            for step in 0..=steps {
                let along = step as f64 / steps as f64;
                let distance = travelled + along * length;
                let drawn = match series.stroke {
                    Stroke::Solid => true,
                    Stroke::Dashed => distance % 14.0 < 9.0,
                    Stroke::Dotted => distance % 6.0 < 2.0,
                };
                if drawn {
                    canvas.dot(start.0 + along * (end.0 - start.0), start.1 + along * (end.1 - start.1), series.colour);
                }
            }
            travelled += length;
        }
        if series.markers {
            for (x, y) in pixels.iter().flatten() {
                let (x, y) = (x.round() as i64, y.round() as i64);
                for offset in -3..=3 {
                    for (dx, dy) in [(offset, -3), (offset, 3), (-3, offset), (3, offset)] {
                        canvas.set(x + dx, y + dy, series.colour);
                    }
                }
            }
        }
    }

    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    let file = std::fs::File::create(path).with_context(|| format!("cannot write {}", path.display()))?;
    let mut encoder = png::Encoder::new(std::io::BufWriter::new(file), WIDTH as u32, HEIGHT as u32);
    encoder.set_color(png::ColorType::Rgb);
    encoder.set_depth(png::BitDepth::Eight);
    let mut writer = encoder.write_header().with_context(|| format!("cannot write {}", path.display()))?;
    writer.write_image_data(&canvas.pixels).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(())
}
