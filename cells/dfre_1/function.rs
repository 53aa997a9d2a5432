//! skaff_dfre_1's function statement, in the Liberty ff group's terms: every bench, model and
//! arc of the cell derives from it (crate::ff).

use crate::ff::Function;

pub fn function() -> Function {
    Function::ff("(DE&D)|(!DE&IQ)", "CLK").clear("!RESET_B").inputs(&["D", "DE", "CLK", "RESET_B"]).output("Q", "IQ")
}
