//! SKAFF: a subthreshold flip-flop library for IHP SG13G2.
//! The modules follow the flow: sizing, layout, views, characterization, sign-off.

pub mod block;
pub mod cells;
pub mod characterization;
pub mod error;
pub mod ff;
pub mod figures;
pub mod kit;
pub mod layout;
pub mod mc;
pub mod netlist;
pub mod progress;
pub mod provenance;
pub mod report;
pub mod signoff;
pub mod sizing;
pub mod spec;
pub mod speedup;
pub mod spice;
pub mod switches;
pub mod views;
