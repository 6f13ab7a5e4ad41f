/* hand-made written library for the capacitance check tests; the values are round numbers, not results */
/* netlist: plain */
library ("jeweller_hd__tt_n40C_1v30__sky130_fd_sc_hd__a221oi_1") {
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
    operating_conditions ("tt_n40C_1v30") {
        process : 1;
        voltage : 1.3;
        temperature : -40;
    }
    default_operating_conditions : "tt_n40C_1v30";
    cell ("sky130_fd_sc_hd__a221oi_1") {
        area : 10;
        pin ("A1") {
            direction : "input";
            capacitance : 0.00175;
            rise_capacitance : 0.0017;
            fall_capacitance : 0.0018;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0017;
            rise_capacitance : 0.0017;
            fall_capacitance : 0.0017;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.00175;
            rise_capacitance : 0.0017;
            fall_capacitance : 0.0018;
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0017;
            rise_capacitance : 0.0017;
            fall_capacitance : 0.0017;
        }
        pin ("C1") {
            direction : "input";
            capacitance : 0.0018;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0018;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)";
        }
    }
}
