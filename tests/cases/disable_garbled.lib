/* a written library of made-up tables for the disable check tests, cut off inside the three_state_disable group; the values are not results */
library ("jeweller_hd__tt_025C_1v80__sky130_fd_sc_hd__ebufn_2") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    default_max_transition : 1.5;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VGND", 0);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1, 1.5");
        index_2 ("0.003, 0.02, 0.13");
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 11.26;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0013;
            rise_capacitance : 0.0013;
            fall_capacitance : 0.0013;
            max_transition : 1.5;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.00325;
            rise_capacitance : 0.0032;
            fall_capacitance : 0.0033;
            max_transition : 1.5;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "TE_B";
            capacitance : 0.00285;
            rise_capacitance : 0.0029;
            fall_capacitance : 0.0028;
            max_transition : 1.5;
            max_capacitance : 0.13;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.003, 0.02, 0.13");
                    values ( \
                        "10.9, 24.7, 143.6", \
                        "11.3, 25.2, 144.1", \
                        "12.8, 26.9, 146" \
                    );
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.003, 0.02, 0.13");
                    values ( \
                        "14.2, 27.9, 143.5", \
                        "14.5, 28.3, 144.2", \
                        "15.9, 29.8, 145.7" \
                    );
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.003, 0.02, 0.13");
                    values ( \
                        "0.008, 0.0081, 0.0083", \
                        "0.017, 0.0172, 0.0175", \
                        "0.078, 0.079, 0.081" \
                    );
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.003, 0.02, 0.13");
                    values ( \
                        "0.0081, 0.0082, 0.0084", \
                        "0.043, 0.0432, 0.0435", \
                        "0.599, 0.601, 0.604" \
                    );
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.003, 0.02, 0.13");
                    values ( \
                        "10.9, 24.7, 143.6", \
                        "11.3, 25.2, 144.1", \
                        "12.8, 26.9, 146" \
                    );
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.003, 0.02, 0.13");
                    values ( \
                        "14.2, 27.9, 143.5", \
                        "14.5, 28.3, 144.2", \
                        "15.9, 29.8, 145.7" \
                    );
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.003, 0.02, 0.13");
                    values ( \
                        "0.008, 0.0081, 0.0083", \
                        "0.017, 0.0172, 0.0175", \
                        "0.078, 0.079, 0.081" \
                    );
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.003, 0.02, 0.13");
                    values ( \
                        "0.0081, 0.0082, 0.0084", \
                        "0.043, 0.0432, 0.0435", \
                        "0.599, 0.601, 0.604" \
                    );
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.003, 0.02, 0.13");
                    values ( \
                        "10.9,