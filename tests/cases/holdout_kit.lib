library ("sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("sky130_fd_sc_hd__made_up_1") {
        leakage_power () {
            value : 0.0200000000;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0500000000;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0400000000;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0800000000;
            when : "A&B";
        }
        area : 5.0000000000;
        cell_leakage_power : 0.0475000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020000000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    values("0.0030000000, 0.0060000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    values("0.0040000000, 0.0050000000");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0020000000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    values("-0.0010000000, 0.0020000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    values("0.0020000000, 0.0040000000");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0020000000, -0.0020000000, -0.0200000000", \
                        "0.0030000000, -0.0010000000, -0.0190000000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0100000000, 0.0120000000, 0.0300000000", \
                        "0.0110000000, 0.0130000000, 0.0310000000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0022000000, -0.0018000000, -0.0210000000", \
                        "0.0032000000, -0.0008000000, -0.0200000000");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0105000000, 0.0125000000, 0.0310000000", \
                        "0.0115000000, 0.0135000000, 0.0320000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0200000000, 0.0400000000, 0.2000000000", \
                        "0.0300000000, 0.0500000000, 0.2200000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0150000000, 0.0300000000, 0.1500000000", \
                        "0.0250000000, 0.0400000000, 0.1700000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0100000000, 0.0500000000, 0.4000000000", \
                        "0.0200000000, 0.0600000000, 0.4100000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0080000000, 0.0400000000, 0.3000000000", \
                        "0.0150000000, 0.0450000000, 0.3100000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0250000000, 0.0450000000, 0.2500000000", \
                        "0.0350000000, 0.0550000000, 0.2700000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0170000000, 0.0320000000, 0.1600000000", \
                        "0.0270000000, 0.0420000000, 0.1800000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0120000000, 0.0520000000, 0.4200000000", \
                        "0.0220000000, 0.0620000000, 0.4300000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0090000000, 0.0420000000, 0.3200000000", \
                        "0.0160000000, 0.0470000000, 0.3300000000");
                }
            }
        }
    }
}
