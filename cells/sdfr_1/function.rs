//! skaff_sdfr_1's function statement, in the Liberty ff group's terms: every bench, model and
//! arc of the cell derives from it (crate::ff). As the kit's sg13g2_sdfrbpq_1 with its SCD and
//! SCE named SI and SE.

use crate::ff::Function;

pub fn function() -> Function {
    Function::ff("(SE&SI)|(!SE&D)", "CLK").clear("!RESET_B").inputs(&["D", "SI", "SE", "CLK", "RESET_B"]).output("Q", "IQ")
}
