//! skaff_dfrs_1's function statement, in the Liberty ff group's terms: every bench, model and
//! arc of the cell derives from it (crate::ff). With SET_B and RESET_B both asserted the state
//! is H (IQ = 1, IQN = 0), as the kit's sg13g2_sdfbbp_1 states it (clear_preset_var1 H,
//! clear_preset_var2 L): the set wins.

use crate::ff::Function;

pub fn function() -> Function {
    Function::ff("D", "CLK")
        .clear("!RESET_B")
        .preset("!SET_B")
        .clear_preset_vars('H', 'L')
        .inputs(&["D", "CLK", "SET_B", "RESET_B"])
        .output("Q", "IQ")
}
