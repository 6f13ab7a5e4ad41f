/* hand-made written library for the mapping check tests, cut short */
library ("jeweller_hd__tt_025C_1v80__sky130_fd_sc_hd__clkinv_8") {
    delay_model : "table_lookup";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
    cell ("sky130_fd_sc_hd__clkinv_8") {
        area : 16;
