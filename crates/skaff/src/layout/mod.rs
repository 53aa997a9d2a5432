//! Layout: the template, drawing helpers, and each cell's layout source (cells/<name>/layout.rs).

pub mod canvas;
pub mod template;
