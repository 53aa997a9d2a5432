//! Sign-off: the kit's DRC and LVS, the XOR against kit cells and the abutment array, each a
//! KLayout script in signoff/ run with the kit's Python, read here so that a miss is an error;
//! Magic extraction and the extracted function against the Verilog model.

pub mod extract;
pub mod function;
pub mod klayout;
