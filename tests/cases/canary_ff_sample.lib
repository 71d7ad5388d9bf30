/*-----------------------------------------------------------------------------
 * canary_ff_sample.lib   Test input, canary_dff_1 at ff_n40C_1v95
 *-----------------------------------------------------------------------------
 * Test input of the view tests with made-up figures, not a characterisation.
 * Times are in ns. Entry (i, j) of every table is its base + i/100 + j/1000
 * ns, and no two tables share an entry, so every entry names its table, row
 * and column. The setup of D is larger for a falling D (0.115 ns) than for a
 * rising one (0.088 ns) at the lookup point. Of the prediction attributes,
 * capture and t_dly are larger for a rising D, and setup less capture is
 * larger for a falling D (0.082 against 0.014 ns).
 */
library ("canary_ff_n40C_1v95") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.95;
    nom_temperature : -40.0;
    nom_process : 1.0;
    define ("capture_rise", "cell", "float");
    define ("capture_fall", "cell", "float");
    define ("t_dly_rise", "cell", "float");
    define ("t_dly_fall", "cell", "float");
    define ("clk_to_err_pre", "cell", "float");

    lu_table_template ("delay_5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
        index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
    }
    lu_table_template ("constraint_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.05, 0.5");
        index_2 ("0.05, 0.5");
    }

    cell ("canary_dff_1") {
        area : 41.290;
        cell_footprint : "canary_dff";
        cell_leakage_power : 5.678;
        capture_rise : 0.074;
        capture_fall : 0.033;
        t_dly_rise : 0.171;
        t_dly_fall : 0.158;
        clk_to_err_pre : 0.214;
        ff ("IQ", "IQN") {
            next_state : "D";
            clocked_on : "CLK";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.00194;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00163;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("0.088, 0.089", \
                            "0.098, 0.099");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("0.115, 0.116", \
                            "0.125, 0.126");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("-0.036, -0.035", \
                            "-0.026, -0.025");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("-0.049, -0.048", \
                            "-0.039, -0.038");
                }
            }
        }
        pin ("ERR_PRE") {
            direction : "output";
            function : "0";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.06;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.220, 0.221, 0.222, 0.223, 0.224", \
                            "0.230, 0.231, 0.232, 0.233, 0.234", \
                            "0.240, 0.241, 0.242, 0.243, 0.244", \
                            "0.250, 0.251, 0.252, 0.253, 0.254", \
                            "0.260, 0.261, 0.262, 0.263, 0.264");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.060, 0.061, 0.062, 0.063, 0.064", \
                            "0.070, 0.071, 0.072, 0.073, 0.074", \
                            "0.080, 0.081, 0.082, 0.083, 0.084", \
                            "0.090, 0.091, 0.092, 0.093, 0.094", \
                            "0.100, 0.101, 0.102, 0.103, 0.104");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.170, 0.171, 0.172, 0.173, 0.174", \
                            "0.180, 0.181, 0.182, 0.183, 0.184", \
                            "0.190, 0.191, 0.192, 0.193, 0.194", \
                            "0.200, 0.201, 0.202, 0.203, 0.204", \
                            "0.210, 0.211, 0.212, 0.213, 0.214");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.010, 0.011, 0.012, 0.013, 0.014", \
                            "0.020, 0.021, 0.022, 0.023, 0.024", \
                            "0.030, 0.031, 0.032, 0.033, 0.034", \
                            "0.040, 0.041, 0.042, 0.043, 0.044", \
                            "0.050, 0.051, 0.052, 0.053, 0.054");
                }
            }
        }
    }
}
