pub mod cell;
pub mod characterise;
pub mod interp;
pub mod playback;
pub mod table;

pub use characterise::tables;
pub mod study;
