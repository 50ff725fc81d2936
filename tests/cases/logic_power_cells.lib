library ("logic_power_cells") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1pW";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 2.0000000000;
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("inv") {
        cell_leakage_power : 3.0000000000;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0010000000, 0.1010000000");
                    values("-0.0020000000, -0.0020000000", \
                        "-0.0020000000, -0.0020000000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0010000000, 0.1010000000");
                    values("0.0101000000, 0.0201000000", \
                        "0.0101000000, 0.0201000000");
                }
            }
        }
    }
    cell ("flop") {
        cell_leakage_power : 5.0000000000;
        pin ("CLK") {
            capacitance : 0.0040000000;
            clock : "true";
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 1.0000000000");
                    values("0.0300000000, 0.0300000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 1.0000000000");
                    values("0.0200000000, 0.0200000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0010000000, 0.1010000000");
                    values("0.0400000000, 0.0400000000", \
                        "0.0400000000, 0.0400000000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0010000000, 0.1010000000");
                    values("0.0500000000, 0.0500000000", \
                        "0.0500000000, 0.0500000000");
                }
            }
            internal_power () {
                fall_power ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "D";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
        }
    }
}
