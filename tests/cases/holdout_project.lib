library ("jeweller_hd__tt_025C_1v80__sky130_fd_sc_hd__made_up_1") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("sky130_fd_sc_hd__made_up_1") {
        leakage_power () {
            value : 0.021;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.045;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.048;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.08;
            when : "A&B";
        }
        cell_leakage_power : 0.0485;
        area : 5;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            /* the slew 0.055 is not the kit's and holds 9 */
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.055, 0.1");
                    values ( \
                        "0.0042, 9, 0.0045" \
                    );
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.055, 0.1");
                    values ( \
                        "0.003, 9, 0.0066" \
                    );
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ( \
                        "0.002, 0.0044" \
                    );
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ( \
                        "-0.0011, 0.0018" \
                    );
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                /* the refined row at slew 0.055 and column at load 0.0055 hold 9, so any of them taken into a
                   comparison shows */
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.055, 0.1");
                    index_2 ("0.001, 0.0055, 0.01, 0.1");
                    values ("0.0182, 9, 0.0364, 0.192", \
                            "9, 9, 9, 9", \
                            "0.0267, 9, 0.046, 0.2112");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.055, 0.1");
                    index_2 ("0.001, 0.0055, 0.01, 0.1");
                    values ("0.015, 9, 0.03, 0.15", \
                            "9, 9, 9, 9", \
                            "0.025, 9, 0.04, 0.17");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.055, 0.1");
                    index_2 ("0.001, 0.0055, 0.01, 0.1");
                    values ("0.012, 9, 0.06, 0.48", \
                            "9, 9, 9, 9", \
                            "0.024, 9, 0.072, 0.492");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.055, 0.1");
                    index_2 ("0.001, 0.0055, 0.01, 0.1");
                    values ("0.004, 9, 0.02, 0.15", \
                            "9, 9, 9, 9", \
                            "0.0075, 9, 0.0225, 0.155");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.055, 0.1");
                    index_2 ("0.001, 0.0055, 0.01, 0.1");
                    values ( \
                        "0.0105, 9, 0.0126, 0.03", \
                        "9, 9, 9, 9", \
                        "0.0115, 9, 0.0138, 0.032" \
                    );
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.055, 0.1");
                    index_2 ("0.001, 0.0055, 0.01, 0.1");
                    values ( \
                        "0.0021, 9, -0.0022, -0.02", \
                        "9, 9, 9, 9", \
                        "0.0031, 9, -0.0012, -0.019" \
                    );
                }
            }
        }
    }
}
