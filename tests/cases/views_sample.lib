/*-----------------------------------------------------------------------------
 * views_sample.lib   Both cells in our Liberty format, for the view tests
 *-----------------------------------------------------------------------------
 * Entry (i, j) of every table is its base + i/100 + j/1000, and the bases
 * differ by at least 0.05, so every entry names its table, row and column.
 * cell_rise is above cell_fall for the A and C arcs of errcol4_1 and for
 * the GATE arc of errhold_lat_1, and below it for the others.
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
    define (fan_in, cell, float);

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
    power_lut_template ("energy_5x5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
        index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
    }
    power_lut_template ("energy_5") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
    }

    cell ("errcol4_1") {
        area : 12.510;
        cell_footprint : "errcol4";
        cell_leakage_power : 1.234;
        fan_in : 4;
        leakage_power () {
            value : 1.111;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : 1.222;
            when : "A&B&C&D";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.00121;
            rise_capacitance : 0.00122;
            fall_capacitance : 0.00120;
            internal_power () {
                rise_power ("energy_5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    values ("0.100, 0.110, 0.120, 0.130, 0.140");
                }
                fall_power ("energy_5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    values ("0.150, 0.160, 0.170, 0.180, 0.190");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00131;
            rise_capacitance : 0.00132;
            fall_capacitance : 0.00130;
            internal_power () {
                rise_power ("energy_5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    values ("0.200, 0.210, 0.220, 0.230, 0.240");
                }
                fall_power ("energy_5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    values ("0.250, 0.260, 0.270, 0.280, 0.290");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.00141;
            rise_capacitance : 0.00142;
            fall_capacitance : 0.00140;
            internal_power () {
                rise_power ("energy_5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    values ("0.300, 0.310, 0.320, 0.330, 0.340");
                }
                fall_power ("energy_5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    values ("0.350, 0.360, 0.370, 0.380, 0.390");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00151;
            rise_capacitance : 0.00152;
            fall_capacitance : 0.00150;
            internal_power () {
                rise_power ("energy_5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    values ("0.400, 0.410, 0.420, 0.430, 0.440");
                }
                fall_power ("energy_5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    values ("0.450, 0.460, 0.470, 0.480, 0.490");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "A|B|C|D";
            max_capacitance : 0.06;
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.500, 0.501, 0.502, 0.503, 0.504", \
                            "0.510, 0.511, 0.512, 0.513, 0.514", \
                            "0.520, 0.521, 0.522, 0.523, 0.524", \
                            "0.530, 0.531, 0.532, 0.533, 0.534", \
                            "0.540, 0.541, 0.542, 0.543, 0.544");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.550, 0.551, 0.552, 0.553, 0.554", \
                            "0.560, 0.561, 0.562, 0.563, 0.564", \
                            "0.570, 0.571, 0.572, 0.573, 0.574", \
                            "0.580, 0.581, 0.582, 0.583, 0.584", \
                            "0.590, 0.591, 0.592, 0.593, 0.594");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.600, 0.601, 0.602, 0.603, 0.604", \
                            "0.610, 0.611, 0.612, 0.613, 0.614", \
                            "0.620, 0.621, 0.622, 0.623, 0.624", \
                            "0.630, 0.631, 0.632, 0.633, 0.634", \
                            "0.640, 0.641, 0.642, 0.643, 0.644");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.650, 0.651, 0.652, 0.653, 0.654", \
                            "0.660, 0.661, 0.662, 0.663, 0.664", \
                            "0.670, 0.671, 0.672, 0.673, 0.674", \
                            "0.680, 0.681, 0.682, 0.683, 0.684", \
                            "0.690, 0.691, 0.692, 0.693, 0.694");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("energy_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.700, 0.701, 0.702, 0.703, 0.704", \
                            "0.710, 0.711, 0.712, 0.713, 0.714", \
                            "0.720, 0.721, 0.722, 0.723, 0.724", \
                            "0.730, 0.731, 0.732, 0.733, 0.734", \
                            "0.740, 0.741, 0.742, 0.743, 0.744");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.750, 0.751, 0.752, 0.753, 0.754", \
                            "0.760, 0.761, 0.762, 0.763, 0.764", \
                            "0.770, 0.771, 0.772, 0.773, 0.774", \
                            "0.780, 0.781, 0.782, 0.783, 0.784", \
                            "0.790, 0.791, 0.792, 0.793, 0.794");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.800, 0.801, 0.802, 0.803, 0.804", \
                            "0.810, 0.811, 0.812, 0.813, 0.814", \
                            "0.820, 0.821, 0.822, 0.823, 0.824", \
                            "0.830, 0.831, 0.832, 0.833, 0.834", \
                            "0.840, 0.841, 0.842, 0.843, 0.844");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.850, 0.851, 0.852, 0.853, 0.854", \
                            "0.860, 0.861, 0.862, 0.863, 0.864", \
                            "0.870, 0.871, 0.872, 0.873, 0.874", \
                            "0.880, 0.881, 0.882, 0.883, 0.884", \
                            "0.890, 0.891, 0.892, 0.893, 0.894");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("1.000, 1.001, 1.002, 1.003, 1.004", \
                            "1.010, 1.011, 1.012, 1.013, 1.014", \
                            "1.020, 1.021, 1.022, 1.023, 1.024", \
                            "1.030, 1.031, 1.032, 1.033, 1.034", \
                            "1.040, 1.041, 1.042, 1.043, 1.044");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.950, 0.951, 0.952, 0.953, 0.954", \
                            "0.960, 0.961, 0.962, 0.963, 0.964", \
                            "0.970, 0.971, 0.972, 0.973, 0.974", \
                            "0.980, 0.981, 0.982, 0.983, 0.984", \
                            "0.990, 0.991, 0.992, 0.993, 0.994");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("0.900, 0.901, 0.902, 0.903, 0.904", \
                            "0.910, 0.911, 0.912, 0.913, 0.914", \
                            "0.920, 0.921, 0.922, 0.923, 0.924", \
                            "0.930, 0.931, 0.932, 0.933, 0.934", \
                            "0.940, 0.941, 0.942, 0.943, 0.944");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("1.050, 1.051, 1.052, 1.053, 1.054", \
                            "1.060, 1.061, 1.062, 1.063, 1.064", \
                            "1.070, 1.071, 1.072, 1.073, 1.074", \
                            "1.080, 1.081, 1.082, 1.083, 1.084", \
                            "1.090, 1.091, 1.092, 1.093, 1.094");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("1.100, 1.101, 1.102, 1.103, 1.104", \
                            "1.110, 1.111, 1.112, 1.113, 1.114", \
                            "1.120, 1.121, 1.122, 1.123, 1.124", \
                            "1.130, 1.131, 1.132, 1.133, 1.134", \
                            "1.140, 1.141, 1.142, 1.143, 1.144");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("1.150, 1.151, 1.152, 1.153, 1.154", \
                            "1.160, 1.161, 1.162, 1.163, 1.164", \
                            "1.170, 1.171, 1.172, 1.173, 1.174", \
                            "1.180, 1.181, 1.182, 1.183, 1.184", \
                            "1.190, 1.191, 1.192, 1.193, 1.194");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("1.200, 1.201, 1.202, 1.203, 1.204", \
                            "1.210, 1.211, 1.212, 1.213, 1.214", \
                            "1.220, 1.221, 1.222, 1.223, 1.224", \
                            "1.230, 1.231, 1.232, 1.233, 1.234", \
                            "1.240, 1.241, 1.242, 1.243, 1.244");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("1.250, 1.251, 1.252, 1.253, 1.254", \
                            "1.260, 1.261, 1.262, 1.263, 1.264", \
                            "1.270, 1.271, 1.272, 1.273, 1.274", \
                            "1.280, 1.281, 1.282, 1.283, 1.284", \
                            "1.290, 1.291, 1.292, 1.293, 1.294");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("1.400, 1.401, 1.402, 1.403, 1.404", \
                            "1.410, 1.411, 1.412, 1.413, 1.414", \
                            "1.420, 1.421, 1.422, 1.423, 1.424", \
                            "1.430, 1.431, 1.432, 1.433, 1.434", \
                            "1.440, 1.441, 1.442, 1.443, 1.444");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("1.350, 1.351, 1.352, 1.353, 1.354", \
                            "1.360, 1.361, 1.362, 1.363, 1.364", \
                            "1.370, 1.371, 1.372, 1.373, 1.374", \
                            "1.380, 1.381, 1.382, 1.383, 1.384", \
                            "1.390, 1.391, 1.392, 1.393, 1.394");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("1.300, 1.301, 1.302, 1.303, 1.304", \
                            "1.310, 1.311, 1.312, 1.313, 1.314", \
                            "1.320, 1.321, 1.322, 1.323, 1.324", \
                            "1.330, 1.331, 1.332, 1.333, 1.334", \
                            "1.340, 1.341, 1.342, 1.343, 1.344");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("1.450, 1.451, 1.452, 1.453, 1.454", \
                            "1.460, 1.461, 1.462, 1.463, 1.464", \
                            "1.470, 1.471, 1.472, 1.473, 1.474", \
                            "1.480, 1.481, 1.482, 1.483, 1.484", \
                            "1.490, 1.491, 1.492, 1.493, 1.494");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("1.500, 1.501, 1.502, 1.503, 1.504", \
                            "1.510, 1.511, 1.512, 1.513, 1.514", \
                            "1.520, 1.521, 1.522, 1.523, 1.524", \
                            "1.530, 1.531, 1.532, 1.533, 1.534", \
                            "1.540, 1.541, 1.542, 1.543, 1.544");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("1.550, 1.551, 1.552, 1.553, 1.554", \
                            "1.560, 1.561, 1.562, 1.563, 1.564", \
                            "1.570, 1.571, 1.572, 1.573, 1.574", \
                            "1.580, 1.581, 1.582, 1.583, 1.584", \
                            "1.590, 1.591, 1.592, 1.593, 1.594");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("1.600, 1.601, 1.602, 1.603, 1.604", \
                            "1.610, 1.611, 1.612, 1.613, 1.614", \
                            "1.620, 1.621, 1.622, 1.623, 1.624", \
                            "1.630, 1.631, 1.632, 1.633, 1.634", \
                            "1.640, 1.641, 1.642, 1.643, 1.644");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("1.650, 1.651, 1.652, 1.653, 1.654", \
                            "1.660, 1.661, 1.662, 1.663, 1.664", \
                            "1.670, 1.671, 1.672, 1.673, 1.674", \
                            "1.680, 1.681, 1.682, 1.683, 1.684", \
                            "1.690, 1.691, 1.692, 1.693, 1.694");
                }
            }
        }
    }

    cell ("errhold_lat_1") {
        area : 20.019;
        cell_footprint : "errhold_lat";
        cell_leakage_power : 2.345;
        leakage_power () {
            value : 2.222;
            when : "D&GATE&Q";
        }
        leakage_power () {
            value : 2.333;
            when : "!D&!GATE&!Q";
        }
        latch ("IQ", "IQN") {
            data_in : "D";
            enable : "GATE";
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
        pin ("D") {
            direction : "input";
            capacitance : 0.00171;
            rise_capacitance : 0.00172;
            fall_capacitance : 0.00170;
            internal_power () {
                rise_power ("energy_5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    values ("1.800, 1.810, 1.820, 1.830, 1.840");
                }
                fall_power ("energy_5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    values ("1.850, 1.860, 1.870, 1.880, 1.890");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("1.700, 1.701", \
                            "1.710, 1.711");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("1.750, 1.751", \
                            "1.760, 1.761");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("-0.400, -0.399", \
                            "-0.390, -0.389");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("-0.300, -0.299", \
                            "-0.290, -0.289");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.00181;
            rise_capacitance : 0.00182;
            fall_capacitance : 0.00180;
            internal_power () {
                rise_power ("energy_5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    values ("1.900, 1.910, 1.920, 1.930, 1.940");
                }
                fall_power ("energy_5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    values ("1.950, 1.960, 1.970, 1.980, 1.990");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.06;
            internal_power () {
                related_pin : "D";
                rise_power ("energy_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("2.000, 2.001, 2.002, 2.003, 2.004", \
                            "2.010, 2.011, 2.012, 2.013, 2.014", \
                            "2.020, 2.021, 2.022, 2.023, 2.024", \
                            "2.030, 2.031, 2.032, 2.033, 2.034", \
                            "2.040, 2.041, 2.042, 2.043, 2.044");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("2.050, 2.051, 2.052, 2.053, 2.054", \
                            "2.060, 2.061, 2.062, 2.063, 2.064", \
                            "2.070, 2.071, 2.072, 2.073, 2.074", \
                            "2.080, 2.081, 2.082, 2.083, 2.084", \
                            "2.090, 2.091, 2.092, 2.093, 2.094");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("2.100, 2.101, 2.102, 2.103, 2.104", \
                            "2.110, 2.111, 2.112, 2.113, 2.114", \
                            "2.120, 2.121, 2.122, 2.123, 2.124", \
                            "2.130, 2.131, 2.132, 2.133, 2.134", \
                            "2.140, 2.141, 2.142, 2.143, 2.144");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("2.150, 2.151, 2.152, 2.153, 2.154", \
                            "2.160, 2.161, 2.162, 2.163, 2.164", \
                            "2.170, 2.171, 2.172, 2.173, 2.174", \
                            "2.180, 2.181, 2.182, 2.183, 2.184", \
                            "2.190, 2.191, 2.192, 2.193, 2.194");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("2.200, 2.201, 2.202, 2.203, 2.204", \
                            "2.210, 2.211, 2.212, 2.213, 2.214", \
                            "2.220, 2.221, 2.222, 2.223, 2.224", \
                            "2.230, 2.231, 2.232, 2.233, 2.234", \
                            "2.240, 2.241, 2.242, 2.243, 2.244");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("2.250, 2.251, 2.252, 2.253, 2.254", \
                            "2.260, 2.261, 2.262, 2.263, 2.264", \
                            "2.270, 2.271, 2.272, 2.273, 2.274", \
                            "2.280, 2.281, 2.282, 2.283, 2.284", \
                            "2.290, 2.291, 2.292, 2.293, 2.294");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("2.300, 2.301, 2.302, 2.303, 2.304", \
                            "2.310, 2.311, 2.312, 2.313, 2.314", \
                            "2.320, 2.321, 2.322, 2.323, 2.324", \
                            "2.330, 2.331, 2.332, 2.333, 2.334", \
                            "2.340, 2.341, 2.342, 2.343, 2.344");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("2.350, 2.351, 2.352, 2.353, 2.354", \
                            "2.360, 2.361, 2.362, 2.363, 2.364", \
                            "2.370, 2.371, 2.372, 2.373, 2.374", \
                            "2.380, 2.381, 2.382, 2.383, 2.384", \
                            "2.390, 2.391, 2.392, 2.393, 2.394");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("2.500, 2.501, 2.502, 2.503, 2.504", \
                            "2.510, 2.511, 2.512, 2.513, 2.514", \
                            "2.520, 2.521, 2.522, 2.523, 2.524", \
                            "2.530, 2.531, 2.532, 2.533, 2.534", \
                            "2.540, 2.541, 2.542, 2.543, 2.544");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("2.450, 2.451, 2.452, 2.453, 2.454", \
                            "2.460, 2.461, 2.462, 2.463, 2.464", \
                            "2.470, 2.471, 2.472, 2.473, 2.474", \
                            "2.480, 2.481, 2.482, 2.483, 2.484", \
                            "2.490, 2.491, 2.492, 2.493, 2.494");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("2.400, 2.401, 2.402, 2.403, 2.404", \
                            "2.410, 2.411, 2.412, 2.413, 2.414", \
                            "2.420, 2.421, 2.422, 2.423, 2.424", \
                            "2.430, 2.431, 2.432, 2.433, 2.434", \
                            "2.440, 2.441, 2.442, 2.443, 2.444");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
                    values ("2.550, 2.551, 2.552, 2.553, 2.554", \
                            "2.560, 2.561, 2.562, 2.563, 2.564", \
                            "2.570, 2.571, 2.572, 2.573, 2.574", \
                            "2.580, 2.581, 2.582, 2.583, 2.584", \
                            "2.590, 2.591, 2.592, 2.593, 2.594");
                }
            }
        }
    }
}
