use serde::{Deserialize, Serialize};

pub mod bench;
pub mod case;
pub mod compare;
pub mod measure;
pub mod spice;
pub mod study;

/// fixed load on the receiver's output (F)
pub const RECEIVER_LOAD_F: f64 = 7e-15;

/// victim held low (its driver's input high, aggressors rising) or held high
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum State {
    Low,
    High,
}

impl State {
    pub const BOTH: [State; 2] = [State::Low, State::High];

    pub fn label(self) -> &'static str {
        match self {
            State::Low => "low",
            State::High => "high",
        }
    }

    /// +1 where the glitch rises at the receiver's input
    pub fn sign(self) -> f64 {
        match self {
            State::Low => 1.0,
            State::High => -1.0,
        }
    }
}
