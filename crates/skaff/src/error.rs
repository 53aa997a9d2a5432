//! Errors that name the thing at fault. Every command maps them to a non-zero exit.

use std::fmt;

#[derive(Debug)]
pub enum Error {
    /// Bad input: unknown cell, profile or corner, a malformed file.
    Input(String),
    /// The process kit is missing or incomplete ("nokit").
    NoKit(String),
    /// The kit's MOS models lack mismatch parameters ("nokit-mismatch").
    NoKitMismatch(String),
    /// A tool (ngspice, KLayout, Magic ...) failed or did not converge.
    Tool(String),
    Io(std::io::Error),
}

pub type Result<T> = std::result::Result<T, Error>;

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Input(s) => write!(f, "error: {s}"),
            Error::NoKit(s) => write!(f, "nokit: {s}"),
            Error::NoKitMismatch(s) => write!(f, "nokit-mismatch: {s}"),
            Error::Tool(s) => write!(f, "error: {s}"),
            Error::Io(e) => write!(f, "error: {e}"),
        }
    }
}

impl From<std::io::Error> for Error {
    fn from(e: std::io::Error) -> Self {
        Error::Io(e)
    }
}
