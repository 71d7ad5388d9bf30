/*-----------------------------------------------------------------------------
 * canary_tt_sample.lib   Test input, canary_dff_1 at tt_025C_1v80
 *-----------------------------------------------------------------------------
 * Test input of the view tests with made-up figures, not a characterisation.
 * Times are in ns. Entry (i, j) of every table is its base + i/100 + j/1000
 * ns, and no two tables share an entry, so every entry names its table, row
 * and column. The setup of D is larger for a falling D (0.163 ns) than for a
 * rising one (0.141 ns) at the lookup point. Of the prediction attributes,
 * capture is larger for a falling D and t_dly for a rising one, and setup
 * less capture is larger for a rising D (0.091 against 0.083 ns).
 */
library ("canary_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25.0;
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
        cell_leakage_power : 3.456;
        capture_rise : 0.050;
        capture_fall : 0.080;
        t_dly_rise : 0.210;
        t_dly_fall : 0.190;
        clk_to_err_pre : 0.305;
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
            capacitance : 0.00191;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00161;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("0.141, 0.142", \
                            "0.151, 0.152");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("0.163, 0.164", \
                            "0.173, 0.174");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("-0.052, -0.051", \
                            "-0.042, -0.041");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("-0.071, -0.070", \
                            "-0.061, -0.060");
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
                    values ("0.300, 0.301, 0.302, 0.303, 0.304", \
                            "0.310, 0.311, 0.312, 0.313, 0.314", \
                            "0.320, 0.321, 0.322, 0.323, 0.324", \
                            "0.330, 0.331, 0.332, 0.333, 0.334", \
                            "0.340, 0.341, 0.342, 0.343, 0.344");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.090, 0.091, 0.092, 0.093, 0.094", \
                            "0.100, 0.101, 0.102, 0.103, 0.104", \
                            "0.110, 0.111, 0.112, 0.113, 0.114", \
                            "0.120, 0.121, 0.122, 0.123, 0.124", \
                            "0.130, 0.131, 0.132, 0.133, 0.134");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.250, 0.251, 0.252, 0.253, 0.254", \
                            "0.260, 0.261, 0.262, 0.263, 0.264", \
                            "0.270, 0.271, 0.272, 0.273, 0.274", \
                            "0.280, 0.281, 0.282, 0.283, 0.284", \
                            "0.290, 0.291, 0.292, 0.293, 0.294");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.040, 0.041, 0.042, 0.043, 0.044", \
                            "0.050, 0.051, 0.052, 0.053, 0.054", \
                            "0.060, 0.061, 0.062, 0.063, 0.064", \
                            "0.070, 0.071, 0.072, 0.073, 0.074", \
                            "0.080, 0.081, 0.082, 0.083, 0.084");
                }
            }
        }
    }
}
