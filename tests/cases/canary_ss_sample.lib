/*-----------------------------------------------------------------------------
 * canary_ss_sample.lib   Test input, canary_dff_1 at ss_100C_1v60
 *-----------------------------------------------------------------------------
 * Test input of the view tests with made-up figures, not a characterisation.
 * Times are in ns. Entry (i, j) of every table is its base + i/100 + j/1000
 * ns, and no two tables share an entry, so every entry names its table, row
 * and column. The setup of D is larger for a rising D (0.262 ns) than for a
 * falling one (0.228 ns) at the lookup point. Of the prediction attributes,
 * capture is larger for a rising D and t_dly for a falling one, and setup
 * less capture is larger for a falling D (0.107 against 0.075 ns).
 */
library ("canary_ss_100C_1v60") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.6;
    nom_temperature : 100.0;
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
        cell_leakage_power : 4.567;
        capture_rise : 0.187;
        capture_fall : 0.121;
        t_dly_rise : 0.391;
        t_dly_fall : 0.412;
        clk_to_err_pre : 0.517;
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
            capacitance : 0.00188;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00158;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("0.262, 0.263", \
                            "0.272, 0.273");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("0.228, 0.229", \
                            "0.238, 0.239");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("-0.094, -0.093", \
                            "-0.084, -0.083");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("-0.121, -0.120", \
                            "-0.111, -0.110");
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
                    values ("0.500, 0.501, 0.502, 0.503, 0.504", \
                            "0.510, 0.511, 0.512, 0.513, 0.514", \
                            "0.520, 0.521, 0.522, 0.523, 0.524", \
                            "0.530, 0.531, 0.532, 0.533, 0.534", \
                            "0.540, 0.541, 0.542, 0.543, 0.544");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.150, 0.151, 0.152, 0.153, 0.154", \
                            "0.160, 0.161, 0.162, 0.163, 0.164", \
                            "0.170, 0.171, 0.172, 0.173, 0.174", \
                            "0.180, 0.181, 0.182, 0.183, 0.184", \
                            "0.190, 0.191, 0.192, 0.193, 0.194");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.430, 0.431, 0.432, 0.433, 0.434", \
                            "0.440, 0.441, 0.442, 0.443, 0.444", \
                            "0.450, 0.451, 0.452, 0.453, 0.454", \
                            "0.460, 0.461, 0.462, 0.463, 0.464", \
                            "0.470, 0.471, 0.472, 0.473, 0.474");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.090, 0.091, 0.092, 0.093, 0.094", \
                            "0.100, 0.101, 0.102, 0.103, 0.104", \
                            "0.110, 0.111, 0.112, 0.113, 0.114", \
                            "0.120, 0.121, 0.122, 0.123, 0.124", \
                            "0.130, 0.131, 0.132, 0.133, 0.134");
                }
            }
        }
    }
}
