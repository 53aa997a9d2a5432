//! skaff_dfr_1: static D flip-flop, rising edge, asynchronous active-low reset.
pub mod circuit;
pub mod function;
pub mod layout;
