//! Cell sign-off: each step is a gate that fails on a miss.

pub mod extract;
pub mod function;
