//! skaff_dfr_1's function statement, in the Liberty ff group's terms: every bench, model and
//! arc of the cell derives from it (crate::ff).

use crate::ff::Function;

pub fn function() -> Function {
    Function::ff("D", "CLK").clear("!RESET_B").inputs(&["D", "CLK", "RESET_B"]).output("Q", "IQ")
}
