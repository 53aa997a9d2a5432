//! skaff_dfre_1: static D flip-flop, rising edge, synchronous enable DE, asynchronous active-low reset.
pub mod circuit;
pub mod function;
pub mod layout;
