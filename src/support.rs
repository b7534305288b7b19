use crate::stack::LAYER_NAMES;

/// Layers whose capacitance passes both gates at every corner.
pub const SUPPORTED_LAYERS: &[&str] = &[];

/// Layers that were measured and missed a gate, with the measurement.
pub const MISSED_LAYERS: &[(&str, &str)] = &[(
    "met1",
    "its median Cc error against Magic is 15.2% at ss, above the 10% gate (miss:met1 in signoff/pending)",
)];

pub fn unsupported_reason(layer: &str) -> Option<String> {
    if SUPPORTED_LAYERS.contains(&layer) {
        return None;
    }
    if let Some((_, reason)) = MISSED_LAYERS.iter().find(|(name, _)| *name == layer) {
        return Some(format!("{layer} is not supported: {reason}"));
    }
    if LAYER_NAMES.contains(&layer) {
        return Some(format!("{layer} is not supported yet: its capacitance has not been measured against Magic (brief:{layer} in signoff/pending)"));
    }
    Some(format!("{layer} is not a routing layer of the stack (li1, met1 to met5)"))
}
