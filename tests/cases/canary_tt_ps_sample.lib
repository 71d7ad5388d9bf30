/*-----------------------------------------------------------------------------
 * canary_tt_ps_sample.lib   Test input, canary_tt_sample.lib in ps
 *-----------------------------------------------------------------------------
 * Test input of the view tests with made-up figures, not a characterisation.
 * Times are in ps. Entry (i, j) of every table is its base + i/100 + j/1000
 * ns, and no two tables share an entry, so every entry names its table, row
 * and column. The setup of D is larger for a falling D (0.163 ns) than for a
 * rising one (0.141 ns) at the lookup point. Of the prediction attributes,
 * capture is larger for a falling D and t_dly for a rising one, and setup
 * less capture is larger for a rising D (0.091 against 0.083 ns).
 */
library ("canary_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ps";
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
        index_1 ("10, 50, 150, 500, 1500");
        index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
    }
    lu_table_template ("constraint_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("50, 500");
        index_2 ("50, 500");
    }

    cell ("canary_dff_1") {
        area : 41.290;
        cell_footprint : "canary_dff";
        cell_leakage_power : 3.456;
        capture_rise : 50;
        capture_fall : 80;
        t_dly_rise : 210;
        t_dly_fall : 190;
        clk_to_err_pre : 305;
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
                    index_1 ("50, 500");
                    index_2 ("50, 500");
                    values ("141, 142", \
                            "151, 152");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("50, 500");
                    index_2 ("50, 500");
                    values ("163, 164", \
                            "173, 174");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("50, 500");
                    index_2 ("50, 500");
                    values ("-52, -51", \
                            "-42, -41");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("50, 500");
                    index_2 ("50, 500");
                    values ("-71, -70", \
                            "-61, -60");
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
                    index_1 ("10, 50, 150, 500, 1500");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("300, 301, 302, 303, 304", \
                            "310, 311, 312, 313, 314", \
                            "320, 321, 322, 323, 324", \
                            "330, 331, 332, 333, 334", \
                            "340, 341, 342, 343, 344");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("10, 50, 150, 500, 1500");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("90, 91, 92, 93, 94", \
                            "100, 101, 102, 103, 104", \
                            "110, 111, 112, 113, 114", \
                            "120, 121, 122, 123, 124", \
                            "130, 131, 132, 133, 134");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("10, 50, 150, 500, 1500");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("250, 251, 252, 253, 254", \
                            "260, 261, 262, 263, 264", \
                            "270, 271, 272, 273, 274", \
                            "280, 281, 282, 283, 284", \
                            "290, 291, 292, 293, 294");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("10, 50, 150, 500, 1500");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("40, 41, 42, 43, 44", \
                            "50, 51, 52, 53, 54", \
                            "60, 61, 62, 63, 64", \
                            "70, 71, 72, 73, 74", \
                            "80, 81, 82, 83, 84");
                }
            }
        }
    }
}
