/* peral_ss, written by peral.liberty from peral.characterise runs on build/extracted */
library (peral_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (peral_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : peral_ss;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (width_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (peral_inv_1) {
    area : 7.2576;
    cell_leakage_power : 244.827;
    leakage_power () {
      value : 90.7837;
      when : "!A";
    }
    leakage_power () {
      value : 398.87;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027356, 0.143079, 0.222723, 0.354738, 0.575731, 0.944016, 1.55781", \
            "0.0566645, 0.178692, 0.258689, 0.390841, 0.611931, 0.980281, 1.59412", \
            "0.0742719, 0.214059, 0.294135, 0.426349, 0.6475, 1.0159, 1.62977", \
            "0.0972303, 0.285441, 0.365526, 0.497741, 0.718929, 1.0874, 1.70132", \
            "0.124464, 0.408177, 0.507831, 0.641238, 0.86237, 1.23079, 1.8447", \
            "0.153195, 0.57715, 0.729826, 0.915577, 1.14954, 1.51782, 2.13152", \
            "0.176693, 0.795195, 1.02922, 1.31528, 1.66562, 2.09248, 2.70625" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0190181, 0.183045, 0.297257, 0.486148, 0.80245, 1.32961, 2.20824", \
            "0.0343635, 0.183065, 0.297274, 0.486154, 0.802457, 1.3296, 2.20823", \
            "0.0509653, 0.183994, 0.297287, 0.486164, 0.802465, 1.32959, 2.20823", \
            "0.0780225, 0.203534, 0.302597, 0.48618, 0.80247, 1.32959, 2.20823", \
            "0.120274, 0.277481, 0.352717, 0.506635, 0.803171, 1.32959, 2.20823", \
            "0.186264, 0.426403, 0.510051, 0.627192, 0.866982, 1.33972, 2.20823", \
            "0.293255, 0.663027, 0.789694, 0.944321, 1.14367, 1.51153, 2.25921" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0275932, 0.140075, 0.217415, 0.345698, 0.560442, 0.918332, 1.51479", \
            "0.0585698, 0.17665, 0.254379, 0.382799, 0.59764, 0.955585, 1.55208", \
            "0.0788207, 0.213033, 0.290812, 0.41928, 0.634178, 0.992161, 1.58868", \
            "0.107655, 0.286735, 0.364318, 0.492698, 0.707591, 1.0656, 1.66214", \
            "0.147162, 0.416891, 0.511946, 0.640589, 0.855126, 1.21296, 1.80942", \
            "0.200592, 0.605032, 0.750193, 0.927186, 1.15155, 1.50842, 2.1043", \
            "0.273453, 0.867347, 1.08989, 1.36179, 1.69534, 2.10279, 2.69636" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0173365, 0.16752, 0.272149, 0.445083, 0.734673, 1.21736, 2.02184", \
            "0.0314383, 0.167552, 0.272141, 0.445063, 0.734678, 1.21736, 2.02184", \
            "0.0475012, 0.168262, 0.272118, 0.445067, 0.734688, 1.21736, 2.02184", \
            "0.0739984, 0.186077, 0.276671, 0.445091, 0.734684, 1.21736, 2.02184", \
            "0.115964, 0.256741, 0.323205, 0.463228, 0.735105, 1.21737, 2.02183", \
            "0.181932, 0.400985, 0.474803, 0.576768, 0.793153, 1.22566, 2.02184", \
            "0.288708, 0.632877, 0.74643, 0.883535, 1.05717, 1.38462, 2.06633" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00274573, 0.00286042, 0.00291294, 0.00293939, 0.0029434, 0.00292575, 0.00294658", \
            "0.00263083, 0.00283287, 0.00285666, 0.00288559, 0.00290235, 0.00290954, 0.00291633", \
            "0.00264972, 0.00279019, 0.00282803, 0.00286549, 0.00289154, 0.00290629, 0.00291741", \
            "0.00275328, 0.00275852, 0.00279474, 0.00283426, 0.00286883, 0.00289331, 0.00290984", \
            "0.00304153, 0.00281075, 0.00280744, 0.00282309, 0.00284935, 0.00287707, 0.00289901", \
            "0.00373589, 0.00310107, 0.00300703, 0.00294223, 0.00290974, 0.0029029, 0.00290868", \
            "0.00529598, 0.00397989, 0.00370733, 0.00346594, 0.00327027, 0.00313061, 0.00304464" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000366219, -0.0001721, -0.000160132, -0.000154745, -0.000151161, -0.000148988, -0.000147659", \
            "-0.000509176, -0.000269268, -0.000233818, -0.000209231, -0.000192879, -0.000182486, -0.000176024", \
            "-0.000492374, -0.000319586, -0.000273289, -0.000237936, -0.000212698, -0.000195956, -0.000185276", \
            "-0.000384794, -0.000357822, -0.000314822, -0.000273524, -0.000239429, -0.000214668, -0.000197946", \
            "-8.30876e-05, -0.000307452, -0.000304825, -0.00028482, -0.000257131, -0.000230884, -0.000210292", \
            "0.00063305, 4.53219e-06, -9.23836e-05, -0.000157125, -0.000189361, -0.000198067, -0.000195205", \
            "0.00221995, 0.000949595, 0.000666584, 0.000412321, 0.000205358, 5.7477e-05, -3.70998e-05" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00268187;
      rise_capacitance : 0.00268129;
      fall_capacitance : 0.00268245;
      max_transition : 2.5074;
    }
  }
  cell (peral_dlhq_1) {
    area : 29.0304;
    cell_leakage_power : 266.038;
    leakage_power () {
      value : 214.277;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 305.242;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 236.637;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 218.172;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 294.952;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 326.95;
      when : "D&GATE&Q";
    }
    latch (IQ, IQN) {
      data_in : "D";
      enable : "GATE";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.212709, 0.604028, 0.85697, 1.27491, 1.97421, 3.13941, 5.08121", \
            "0.243874, 0.635272, 0.888483, 1.30646, 2.00578, 3.17098, 5.11279", \
            "0.275714, 0.666785, 0.920114, 1.33819, 2.03758, 3.20283, 5.14467", \
            "0.339983, 0.730611, 0.984058, 1.40228, 2.10182, 3.26717, 5.20907", \
            "0.447972, 0.841932, 1.09531, 1.51358, 2.21323, 3.37871, 5.3207", \
            "0.599074, 1.01033, 1.26357, 1.68146, 2.38096, 3.54641, 5.48844", \
            "0.794701, 1.24734, 1.50002, 1.91826, 2.61759, 3.78259, 5.7244" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0802101, 0.578798, 0.928225, 1.51289, 2.49301, 4.1266, 6.84925", \
            "0.0802069, 0.578798, 0.92824, 1.51292, 2.49302, 4.1266, 6.84925", \
            "0.0802412, 0.578831, 0.928243, 1.51293, 2.49302, 4.1266, 6.84925", \
            "0.0810996, 0.578804, 0.928246, 1.51292, 2.49303, 4.1266, 6.84925", \
            "0.0925558, 0.57901, 0.928264, 1.51292, 2.49303, 4.1266, 6.84925", \
            "0.118891, 0.584672, 0.930369, 1.51344, 2.49303, 4.1266, 6.84925", \
            "0.165809, 0.597113, 0.935515, 1.51676, 2.49524, 4.12713, 6.84925" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.283805, 0.52261, 0.628345, 0.792635, 1.06127, 1.50327, 2.2333", \
            "0.311164, 0.550125, 0.656105, 0.820517, 1.08952, 1.53212, 2.26284", \
            "0.341006, 0.579888, 0.68591, 0.850416, 1.11974, 1.56293, 2.29432", \
            "0.403977, 0.64264, 0.748705, 0.913377, 1.18326, 1.62751, 2.36021", \
            "0.528428, 0.769322, 0.875421, 1.04026, 1.31093, 1.757, 2.49222", \
            "0.714342, 0.988994, 1.09693, 1.2621, 1.53327, 1.9817, 2.72129", \
            "0.965454, 1.309, 1.42237, 1.59024, 1.86304, 2.3147, 3.06006" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0834172, 0.277338, 0.38705, 0.590539, 0.949923, 1.55947, 2.57918", \
            "0.0834155, 0.277308, 0.38703, 0.590495, 0.949896, 1.55947, 2.57919", \
            "0.0834155, 0.277294, 0.387042, 0.590506, 0.949893, 1.55946, 2.57919", \
            "0.0835075, 0.277178, 0.386917, 0.59042, 0.949848, 1.55946, 2.5792", \
            "0.0918445, 0.277546, 0.38703, 0.590449, 0.94983, 1.55945, 2.5792", \
            "0.125145, 0.294848, 0.396, 0.594363, 0.950805, 1.55955, 2.5792", \
            "0.177899, 0.33938, 0.423484, 0.610335, 0.959958, 1.564, 2.58098" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.201906, 0.592366, 0.845357, 1.26334, 1.96266, 3.12785, 5.06961", \
            "0.234609, 0.625204, 0.878416, 1.29641, 1.99577, 3.16098, 5.10277", \
            "0.265755, 0.65611, 0.90942, 1.32748, 2.0269, 3.19216, 5.13399", \
            "0.325953, 0.715974, 0.969382, 1.38756, 2.08708, 3.25243, 5.19432", \
            "0.426229, 0.819661, 1.07306, 1.4913, 2.19092, 3.35637, 5.29835", \
            "0.56993, 0.978666, 1.23178, 1.64975, 2.34926, 3.51471, 5.45673", \
            "0.754935, 1.19985, 1.4525, 1.87016, 2.56923, 3.73428, 5.67611" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0801026, 0.5788, 0.92826, 1.51292, 2.49301, 4.1266, 6.84925", \
            "0.0800803, 0.578814, 0.928255, 1.51293, 2.49303, 4.1266, 6.84925", \
            "0.0801018, 0.57881, 0.928258, 1.51293, 2.49302, 4.1266, 6.84925", \
            "0.081105, 0.578758, 0.928245, 1.51293, 2.49303, 4.1266, 6.84925", \
            "0.0906466, 0.578902, 0.928251, 1.51293, 2.49303, 4.1266, 6.84925", \
            "0.111719, 0.583515, 0.929518, 1.51317, 2.49303, 4.1266, 6.84925", \
            "0.152506, 0.595369, 0.933914, 1.515, 2.49399, 4.12682, 6.84925" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.345191, 0.580113, 0.685694, 0.850306, 1.12034, 1.56494, 2.29809", \
            "0.38003, 0.615711, 0.721648, 0.886305, 1.15657, 1.60169, 2.33553", \
            "0.413744, 0.649452, 0.755226, 0.919928, 1.1904, 1.636, 2.37053", \
            "0.467736, 0.703576, 0.809463, 0.974236, 1.24503, 1.69149, 2.42731", \
            "0.545956, 0.781966, 0.887862, 1.0527, 1.32395, 1.77182, 2.51001", \
            "0.654324, 0.890278, 0.995922, 1.16052, 1.43219, 1.88202, 2.62427", \
            "0.795715, 1.03232, 1.1381, 1.30279, 1.57435, 2.02532, 2.77297" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0832163, 0.274167, 0.385777, 0.590048, 0.949753, 1.55943, 2.57917", \
            "0.083318, 0.274373, 0.385858, 0.590012, 0.949694, 1.5594, 2.57917", \
            "0.0833356, 0.274426, 0.385897, 0.590088, 0.949756, 1.55944, 2.5792", \
            "0.0833549, 0.274481, 0.385903, 0.590054, 0.949732, 1.55943, 2.57919", \
            "0.0832198, 0.274666, 0.386001, 0.59008, 0.94972, 1.55943, 2.5792", \
            "0.0835433, 0.274191, 0.385314, 0.589498, 0.949376, 1.55938, 2.57919", \
            "0.0847408, 0.274539, 0.385497, 0.58931, 0.948375, 1.5582, 2.57839" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00495319, 0.00514138, 0.00499273, 0.003922, 0.000182353, -0.00883375, -0.0266631", \
            "0.00489905, 0.00507798, 0.00493657, 0.00390008, 0.000212252, -0.00875112, -0.0265398", \
            "0.00485782, 0.00502381, 0.00489705, 0.00389553, 0.000260862, -0.00865, -0.0264006", \
            "0.00479295, 0.00494196, 0.00483651, 0.00390214, 0.000373905, -0.00843281, -0.0261041", \
            "0.00477455, 0.00489784, 0.00483085, 0.00404167, 0.000772671, -0.00775458, -0.0252052", \
            "0.0048827, 0.00496559, 0.00495278, 0.00445218, 0.00181729, -0.00593084, -0.0227146", \
            "0.00525676, 0.0052734, 0.00529276, 0.00514703, 0.00368456, -0.00219095, -0.0170986" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00687786, 0.00700413, 0.00701938, 0.00705653, 0.00710115, 0.00715109, 0.0072334", \
            "0.00679316, 0.00693056, 0.0069447, 0.00697765, 0.00704728, 0.00715261, 0.00727023", \
            "0.00675311, 0.00688673, 0.00690451, 0.00694254, 0.0070341, 0.00718156, 0.0073483", \
            "0.00671068, 0.00683677, 0.00685933, 0.00690503, 0.00703171, 0.00725347, 0.00751536", \
            "0.00670799, 0.00680878, 0.00683322, 0.00688402, 0.00704887, 0.00738257, 0.00781435", \
            "0.0068499, 0.00688915, 0.00691234, 0.00695458, 0.00712136, 0.0075632, 0.00825792", \
            "0.00728068, 0.00720548, 0.00722028, 0.00724279, 0.00734214, 0.00775587, 0.00869521" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00551579, 0.00570046, 0.00555062, 0.00450089, 0.000797007, -0.00817814, -0.0259712", \
            "0.00537061, 0.00555226, 0.00541012, 0.00439064, 0.00073448, -0.00819267, -0.0259503", \
            "0.00530505, 0.00547678, 0.00535438, 0.00436941, 0.000768108, -0.00810541, -0.0258209", \
            "0.00523083, 0.00538923, 0.00528672, 0.00437242, 0.000886634, -0.00786651, -0.02549", \
            "0.00522564, 0.00536276, 0.00530137, 0.00453918, 0.00133066, -0.00711636, -0.024493", \
            "0.00540894, 0.00550941, 0.00550128, 0.00502783, 0.00246732, -0.00517066, -0.021842", \
            "0.00601305, 0.00605371, 0.00607604, 0.00594558, 0.00455271, -0.00117888, -0.0159065" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00681528, 0.00695351, 0.00697135, 0.00702349, 0.00703359, 0.00711342, 0.0072149", \
            "0.00666927, 0.00681415, 0.00682943, 0.00685742, 0.00691071, 0.00703552, 0.00718191", \
            "0.00660382, 0.00674358, 0.0067632, 0.00678417, 0.00685697, 0.00700917, 0.00721537", \
            "0.00656277, 0.00670503, 0.00672175, 0.00675049, 0.00684018, 0.007049, 0.00734426", \
            "0.00659616, 0.00673695, 0.00675379, 0.00678077, 0.00689025, 0.00717736, 0.00762325", \
            "0.00674921, 0.00688533, 0.00690386, 0.00692589, 0.00702827, 0.0073805, 0.0080446", \
            "0.00714391, 0.00727286, 0.00729277, 0.00730988, 0.007369, 0.00767686, 0.00850967" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0016335;
      rise_capacitance : 0.00163307;
      fall_capacitance : 0.00163394;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.161464, 0.330933, 0.520693, 0.728241", \
            "0.356712, 0.48703, 0.643278, 0.821926", \
            "0.542899, 0.642141, 0.785414, 0.955589", \
            "0.73633, 0.812643, 0.94469, 1.11136" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.190007, 0.0634725, -0.0282996, -0.12274", \
            "0.386756, 0.251499, 0.162991, 0.0711895", \
            "0.622669, 0.471362, 0.372146, 0.272406", \
            "0.884995, 0.718773, 0.606376, 0.496925" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.154408, -0.322481, -0.510223, -0.717433", \
            "-0.350133, -0.476099, -0.630176, -0.810467", \
            "-0.532541, -0.624819, -0.768203, -0.942058", \
            "-0.721803, -0.789105, -0.920306, -1.09343" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.169322, -0.0396506, 0.0539033, 0.148068", \
            "-0.366122, -0.228471, -0.138487, -0.0433192", \
            "-0.593408, -0.436756, -0.335089, -0.235113", \
            "-0.841212, -0.668825, -0.555484, -0.444275" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00070902, -0.000720102, -0.000723751, -0.000728306, -0.000734257, -0.000743116, -0.000757139");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000915131, 0.000924389, 0.000925729, 0.00092747, 0.000929266, 0.000930914, 0.000932963");
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000421843, -0.000429787, -0.000429692, -0.000429592, -0.000429431, -0.000429041, -0.000428599");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00054265, 0.000548038, 0.000548245, 0.000547636, 0.000545784, 0.000542026, 0.000535309");
        }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      capacitance : 0.00302866;
      rise_capacitance : 0.00302362;
      fall_capacitance : 0.00303369;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.150739, 0.440732, 0.66634, 0.865342");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000465918, 0.000325501, 0.000280247, 0.000261025, 0.000301723, 0.0004624, 0.000877635");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00344004, 0.00328463, 0.003249, 0.00324007, 0.00328357, 0.00343606, 0.00382458");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000247124, 0.000104374, 6.04748e-05, 4.37117e-05, 8.65878e-05, 0.000249732, 0.000668071");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00364381, 0.00349726, 0.00346221, 0.00345222, 0.0034945, 0.00364607, 0.00403389");
        }
      }
    }
  }
  cell (peral_a22oi_1) {
    area : 14.5152;
    cell_leakage_power : 460.62;
    leakage_power () {
      value : 67.7518;
      when : "!A1&!A2&!B1&!B2";
    }
    leakage_power () {
      value : 140.812;
      when : "!A1&!A2&!B1&B2";
    }
    leakage_power () {
      value : 127.983;
      when : "!A1&!A2&B1&!B2";
    }
    leakage_power () {
      value : 807.213;
      when : "!A1&!A2&B1&B2";
    }
    leakage_power () {
      value : 140.812;
      when : "!A1&A2&!B1&!B2";
    }
    leakage_power () {
      value : 213.872;
      when : "!A1&A2&!B1&B2";
    }
    leakage_power () {
      value : 201.043;
      when : "!A1&A2&B1&!B2";
    }
    leakage_power () {
      value : 806.041;
      when : "!A1&A2&B1&B2";
    }
    leakage_power () {
      value : 127.983;
      when : "A1&!A2&!B1&!B2";
    }
    leakage_power () {
      value : 201.043;
      when : "A1&!A2&!B1&B2";
    }
    leakage_power () {
      value : 188.213;
      when : "A1&!A2&B1&!B2";
    }
    leakage_power () {
      value : 806.041;
      when : "A1&!A2&B1&B2";
    }
    leakage_power () {
      value : 1051.2;
      when : "A1&A2&!B1&!B2";
    }
    leakage_power () {
      value : 1036.33;
      when : "A1&A2&!B1&B2";
    }
    leakage_power () {
      value : 1036.34;
      when : "A1&A2&B1&!B2";
    }
    leakage_power () {
      value : 417.238;
      when : "A1&A2&B1&B2";
    }
    pin (Y) {
      direction : "output";
      function : "!(A1&A2 | B1&B2)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0895431, 0.332348, 0.499809, 0.776767, 1.24019, 2.01226, 3.29876", \
            "0.120009, 0.364905, 0.532971, 0.810269, 1.27397, 2.04627, 3.33295", \
            "0.147521, 0.392917, 0.561264, 0.838811, 1.30272, 2.0752, 3.36202", \
            "0.189635, 0.446886, 0.615537, 0.893405, 1.35761, 2.13032, 3.41733", \
            "0.246938, 0.553836, 0.72295, 1.00124, 1.46586, 2.23892, 3.52621", \
            "0.315651, 0.734971, 0.931671, 1.21603, 1.68145, 2.45509, 3.74283", \
            "0.393246, 0.990862, 1.25428, 1.61042, 2.11148, 2.88697, 4.17567" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0709908, 0.40233, 0.632522, 1.01302, 1.64994, 2.71128, 4.47999", \
            "0.0712015, 0.402328, 0.632533, 1.01302, 1.64993, 2.71128, 4.47998", \
            "0.077023, 0.402331, 0.632513, 1.01301, 1.64994, 2.71128, 4.47998", \
            "0.0992693, 0.402888, 0.632537, 1.01302, 1.64993, 2.71128, 4.47998", \
            "0.143309, 0.42686, 0.640333, 1.01302, 1.64993, 2.71128, 4.47998", \
            "0.223581, 0.52573, 0.710253, 1.04701, 1.65434, 2.71127, 4.47998", \
            "0.357257, 0.730424, 0.925047, 1.22384, 1.75897, 2.74048, 4.47998" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072599, 0.260939, 0.38976, 0.602726, 0.958851, 1.55202, 2.54146", \
            "0.102652, 0.29236, 0.421625, 0.634748, 0.990985, 1.58422, 2.57351", \
            "0.13399, 0.323845, 0.45322, 0.666431, 1.02274, 1.61603, 2.60533", \
            "0.182902, 0.387856, 0.517114, 0.730297, 1.08663, 1.67995, 2.66929", \
            "0.251628, 0.517999, 0.646736, 0.859283, 1.21525, 1.80839, 2.79768", \
            "0.344475, 0.727981, 0.896914, 1.1203, 1.47443, 2.06639, 3.05501", \
            "0.468429, 1.01842, 1.26402, 1.58243, 1.99718, 2.58712, 3.57262" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0619163, 0.308017, 0.478571, 0.760267, 1.2316, 2.01677, 3.33372", \
            "0.0630847, 0.308028, 0.478548, 0.760272, 1.2316, 2.01676, 3.33371", \
            "0.0747928, 0.308024, 0.478575, 0.760263, 1.23159, 2.01676, 3.33372", \
            "0.107363, 0.311318, 0.47856, 0.760272, 1.2316, 2.01676, 3.33372", \
            "0.161565, 0.354035, 0.497127, 0.761599, 1.2316, 2.01676, 3.33372", \
            "0.246327, 0.495544, 0.609811, 0.826058, 1.24622, 2.01676, 3.33371", \
            "0.376534, 0.744555, 0.894643, 1.09355, 1.42298, 2.08268, 3.33475" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00643309, 0.00649655, 0.00653565, 0.00654955, 0.00640837, 0.00587472, 0.00466352", \
            "0.00627943, 0.0064761, 0.00650889, 0.00652097, 0.0063939, 0.00589324, 0.00466979", \
            "0.00622667, 0.00643051, 0.0064787, 0.00650138, 0.00638819, 0.00590373, 0.0046937", \
            "0.00620304, 0.00636907, 0.0064294, 0.00646561, 0.00637482, 0.00592055, 0.00473771", \
            "0.0062572, 0.00632561, 0.00637692, 0.00642093, 0.00636007, 0.00595557, 0.00482412", \
            "0.00655639, 0.00640362, 0.00640748, 0.00642526, 0.00638074, 0.00604073, 0.00500082", \
            "0.00757287, 0.00689605, 0.00677102, 0.00667591, 0.00657818, 0.0062866, 0.00537721" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00078382, 0.00087003, 0.000887619, 0.000903402, 0.000921206, 0.000940376, 0.000896013", \
            "0.000614634, 0.000778754, 0.000811488, 0.000840631, 0.000867344, 0.000892298, 0.000836926", \
            "0.000569092, 0.00073516, 0.000778202, 0.000816023, 0.000849505, 0.000879251, 0.000825606", \
            "0.000592081, 0.000695435, 0.000741581, 0.000786581, 0.000827659, 0.000863584, 0.000815137", \
            "0.000781548, 0.000721536, 0.00074344, 0.000776822, 0.000815028, 0.000852422, 0.000809001", \
            "0.00133207, 0.000981523, 0.000921753, 0.000887746, 0.000878627, 0.000887261, 0.000831293", \
            "0.00265539, 0.00184783, 0.00161906, 0.00141171, 0.00124532, 0.00112928, 0.000984139" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0992169, 0.34225, 0.509751, 0.786815, 1.25032, 2.02247, 3.30903", \
            "0.130469, 0.375062, 0.543097, 0.820394, 1.28411, 2.05643, 3.34314", \
            "0.158326, 0.403389, 0.571624, 0.849092, 1.31296, 2.08542, 3.37223", \
            "0.20388, 0.457804, 0.626279, 0.903977, 1.36804, 2.14066, 3.42761", \
            "0.267328, 0.565234, 0.734186, 1.01226, 1.47664, 2.24951, 3.53665", \
            "0.346249, 0.74962, 0.944181, 1.22756, 1.6927, 2.46607, 3.75355", \
            "0.438596, 1.01152, 1.27106, 1.6243, 2.12328, 2.89846, 4.18683" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0794914, 0.411812, 0.642253, 1.023, 1.66022, 2.72186, 4.49087", \
            "0.0795868, 0.411811, 0.64224, 1.02301, 1.66022, 2.72186, 4.49086", \
            "0.0840053, 0.411805, 0.642266, 1.02302, 1.66021, 2.72185, 4.49086", \
            "0.104795, 0.412163, 0.642248, 1.02301, 1.66022, 2.72186, 4.49086", \
            "0.148479, 0.434794, 0.649467, 1.02302, 1.66022, 2.72186, 4.49086", \
            "0.228576, 0.531295, 0.717534, 1.0559, 1.66436, 2.72186, 4.49086", \
            "0.359912, 0.735427, 0.930528, 1.23028, 1.76754, 2.75046, 4.49086" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0789185, 0.267057, 0.395867, 0.608819, 0.964936, 1.5581, 2.54754", \
            "0.110081, 0.299536, 0.42876, 0.641837, 0.998038, 1.59126, 2.58052", \
            "0.139863, 0.329983, 0.459357, 0.672548, 1.02883, 1.62211, 2.61139", \
            "0.188936, 0.390959, 0.520566, 0.733955, 1.0904, 1.68379, 2.67315", \
            "0.261339, 0.512394, 0.643116, 0.856887, 1.21363, 1.80723, 2.79678", \
            "0.36094, 0.714433, 0.876269, 1.10213, 1.45968, 2.05378, 3.04369", \
            "0.497416, 1.0122, 1.23844, 1.53751, 1.94671, 2.54631, 3.53722" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0619164, 0.308025, 0.478559, 0.760271, 1.2316, 2.01676, 3.33371", \
            "0.0620908, 0.308026, 0.478575, 0.760262, 1.23159, 2.01676, 3.33372", \
            "0.0687629, 0.308017, 0.478572, 0.760266, 1.2316, 2.01677, 3.33372", \
            "0.0914395, 0.31016, 0.47858, 0.760254, 1.23159, 2.01677, 3.33372", \
            "0.135972, 0.3401, 0.491803, 0.761445, 1.2316, 2.01676, 3.33371", \
            "0.213902, 0.445372, 0.574076, 0.808435, 1.2432, 2.01676, 3.33371", \
            "0.336267, 0.648455, 0.793406, 1.00854, 1.37379, 2.06745, 3.33544" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00716264, 0.00718441, 0.00721749, 0.00722979, 0.00708801, 0.00655711, 0.00534738", \
            "0.00705346, 0.00717634, 0.00719939, 0.00720506, 0.00707421, 0.00657221, 0.00534933", \
            "0.00701207, 0.00714802, 0.00718198, 0.00719407, 0.00707356, 0.0065858, 0.00537427", \
            "0.00699059, 0.00711037, 0.00715339, 0.0071745, 0.00707255, 0.00660884, 0.00542253", \
            "0.00703326, 0.00708896, 0.00712617, 0.00715364, 0.00707721, 0.00665745, 0.00551856", \
            "0.00729387, 0.00717572, 0.00717582, 0.00718318, 0.00712396, 0.00676668, 0.00571242", \
            "0.00821221, 0.00765906, 0.00754334, 0.00745077, 0.00734706, 0.00704147, 0.00611467" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000844252, 0.000917006, 0.000931577, 0.000946717, 0.000964072, 0.000982956, 0.000938333", \
            "0.000706826, 0.000839046, 0.000865755, 0.00089105, 0.0009151, 0.000938357, 0.000881493", \
            "0.000649785, 0.000800247, 0.000837136, 0.000869968, 0.000899732, 0.00092692, 0.000871067", \
            "0.000614311, 0.00075258, 0.00079761, 0.00083993, 0.000878108, 0.000911828, 0.0008608", \
            "0.000666251, 0.000728718, 0.000767556, 0.000811259, 0.000854801, 0.000894557, 0.00085115", \
            "0.000990971, 0.000848313, 0.000841024, 0.000849676, 0.000871361, 0.000900123, 0.000856449", \
            "0.00202338, 0.00143588, 0.0012962, 0.00118026, 0.00109607, 0.0010443, 0.000949481" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0732804, 0.316245, 0.483611, 0.760401, 1.22361, 1.99544, 3.28167", \
            "0.101154, 0.345646, 0.513533, 0.790612, 1.25402, 2.02598, 3.3123", \
            "0.130565, 0.375101, 0.543161, 0.820393, 1.28394, 2.056, 3.34239", \
            "0.173353, 0.435158, 0.603121, 0.880401, 1.34406, 2.11624, 3.40271", \
            "0.229374, 0.557865, 0.724965, 1.00169, 1.4651, 2.23722, 3.52371", \
            "0.298939, 0.766271, 0.968436, 1.24717, 1.70908, 2.48025, 3.76622", \
            "0.382109, 1.04071, 1.33158, 1.70838, 2.2028, 2.97063, 4.25407" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0709149, 0.402348, 0.632531, 1.013, 1.64994, 2.71128, 4.47999", \
            "0.0722016, 0.402341, 0.63253, 1.01302, 1.64993, 2.71127, 4.47998", \
            "0.0855843, 0.402349, 0.632531, 1.01301, 1.64994, 2.71127, 4.47998", \
            "0.120157, 0.403303, 0.632533, 1.01301, 1.64993, 2.71127, 4.47998", \
            "0.175345, 0.440034, 0.643275, 1.01301, 1.64993, 2.71127, 4.47998", \
            "0.25986, 0.579779, 0.74404, 1.05893, 1.65351, 2.71128, 4.47998", \
            "0.391276, 0.843023, 1.03633, 1.30395, 1.79631, 2.74337, 4.47998" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0535019, 0.239634, 0.368224, 0.581133, 0.937519, 1.53131, 2.5206", \
            "0.0839462, 0.271521, 0.400575, 0.613677, 0.970193, 1.56407, 2.55342", \
            "0.110369, 0.303022, 0.432197, 0.645413, 1.00201, 1.59595, 2.58533", \
            "0.14814, 0.366986, 0.496057, 0.70926, 1.06591, 1.65989, 2.64932", \
            "0.19977, 0.495768, 0.625604, 0.838165, 1.19448, 1.78831, 2.77767", \
            "0.268215, 0.69539, 0.871294, 1.09905, 1.4535, 2.04619, 3.03488", \
            "0.35799, 0.969465, 1.22596, 1.5533, 1.97493, 2.56664, 3.55228" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0586023, 0.302625, 0.472544, 0.753583, 1.22424, 2.00874, 3.31624", \
            "0.0637444, 0.302628, 0.472551, 0.753587, 1.22425, 2.00874, 3.31625", \
            "0.0816307, 0.302613, 0.472535, 0.753598, 1.22426, 2.00873, 3.31624", \
            "0.119258, 0.307843, 0.472547, 0.753575, 1.22425, 2.00874, 3.31624", \
            "0.179623, 0.356066, 0.494678, 0.755648, 1.22425, 2.00874, 3.31625", \
            "0.273855, 0.503845, 0.613955, 0.824816, 1.24076, 2.00874, 3.31625", \
            "0.362234, 0.758862, 0.904594, 1.0998, 1.42324, 2.0779, 3.31753" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00512006, 0.00519355, 0.00521723, 0.00520908, 0.00505461, 0.00452024, 0.00328559", \
            "0.00495605, 0.00514919, 0.00517575, 0.00517619, 0.00503879, 0.00452992, 0.00329635", \
            "0.00492305, 0.00510174, 0.00514238, 0.00515457, 0.00503148, 0.00453842, 0.00331793", \
            "0.00496098, 0.00505227, 0.00509819, 0.00512125, 0.00501749, 0.0045507, 0.00335549", \
            "0.00515757, 0.00506516, 0.00508379, 0.00509973, 0.00501456, 0.00458597, 0.00343431", \
            "0.0057025, 0.00529518, 0.00523126, 0.00518647, 0.0050856, 0.00469461, 0.00360971", \
            "0.00702099, 0.00607623, 0.00584851, 0.00564396, 0.00543595, 0.00503501, 0.00402308" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000207012, 0.000316886, 0.00033015, 0.000334288, 0.000336853, 0.000338413, 0.00033881", \
            "5.42704e-05, 0.000277174, 0.000305575, 0.00032513, 0.000337969, 0.000346105, 0.000350577", \
            "2.65773e-05, 0.000236136, 0.000276787, 0.000306545, 0.000327079, 0.000340494, 0.000348395", \
            "7.89648e-05, 0.000192586, 0.000238773, 0.00027803, 0.000307844, 0.000328541, 0.000341541", \
            "0.00030899, 0.000210755, 0.000232577, 0.000262812, 0.000292668, 0.00031683, 0.000333647", \
            "0.000914609, 0.000462008, 0.000395864, 0.000358692, 0.000345047, 0.00034466, 0.000348622", \
            "0.00242827, 0.00131285, 0.00106722, 0.000851639, 0.000682649, 0.000564696, 0.000487868" \
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.083121, 0.326151, 0.493544, 0.770433, 1.23373, 2.00563, 3.29191", \
            "0.111558, 0.355824, 0.523669, 0.800738, 1.26416, 2.03614, 3.32248", \
            "0.141859, 0.385573, 0.553523, 0.830675, 1.29417, 2.06621, 3.35259", \
            "0.189805, 0.446014, 0.613837, 0.890963, 1.35449, 2.12657, 3.41299", \
            "0.253534, 0.569049, 0.736091, 1.01265, 1.47586, 2.24779, 3.53414", \
            "0.33367, 0.781903, 0.980807, 1.25856, 1.72028, 2.4912, 3.77694", \
            "0.431326, 1.06412, 1.35001, 1.72267, 2.21443, 2.98204, 4.2652" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0794533, 0.411825, 0.642267, 1.02302, 1.66021, 2.72185, 4.49086", \
            "0.0798233, 0.411813, 0.642242, 1.02301, 1.66022, 2.72186, 4.49086", \
            "0.0905319, 0.411824, 0.642266, 1.02302, 1.66021, 2.72185, 4.49086", \
            "0.124049, 0.412453, 0.642264, 1.02302, 1.66021, 2.72186, 4.49086", \
            "0.180462, 0.446929, 0.652011, 1.02301, 1.66022, 2.72186, 4.49086", \
            "0.266711, 0.583643, 0.750037, 1.06718, 1.66345, 2.72185, 4.49086", \
            "0.396826, 0.847569, 1.04049, 1.30905, 1.80399, 2.7531, 4.49086" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0600956, 0.245777, 0.374351, 0.587242, 0.943611, 1.53739, 2.52668", \
            "0.0912324, 0.278695, 0.4077, 0.62076, 0.977237, 1.57109, 2.56043", \
            "0.118082, 0.309109, 0.438301, 0.651503, 1.00809, 1.60201, 2.59139", \
            "0.15872, 0.369923, 0.499406, 0.712869, 1.06964, 1.6637, 2.65317", \
            "0.215328, 0.489946, 0.621726, 0.835653, 1.19279, 1.78711, 2.77676", \
            "0.289806, 0.684194, 0.851276, 1.08056, 1.43863, 2.03353, 3.02354", \
            "0.390757, 0.967661, 1.20352, 1.50983, 1.92418, 2.5257, 3.51682" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0586241, 0.302628, 0.472548, 0.753594, 1.22426, 2.00874, 3.31625", \
            "0.0604669, 0.302627, 0.472535, 0.753598, 1.22426, 2.00873, 3.31624", \
            "0.0710075, 0.302602, 0.47254, 0.753589, 1.22425, 2.00874, 3.31624", \
            "0.0985341, 0.305951, 0.472522, 0.753598, 1.22426, 2.00874, 3.31624", \
            "0.149668, 0.339752, 0.488138, 0.755296, 1.22425, 2.00874, 3.31625", \
            "0.237439, 0.450509, 0.575462, 0.805551, 1.23716, 2.00873, 3.31625", \
            "0.374828, 0.659728, 0.800218, 1.01147, 1.37185, 2.06167, 3.3182" \
          );
        }
      }
      internal_power () {
        related_pin : "B2";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0058676, 0.00589256, 0.00590977, 0.00590012, 0.00574646, 0.00521269, 0.00397839", \
            "0.00573993, 0.00586066, 0.00587712, 0.00587114, 0.00572921, 0.00522007, 0.00398593", \
            "0.00571216, 0.00582947, 0.00585596, 0.00585766, 0.00572694, 0.00523056, 0.00400853", \
            "0.00574483, 0.00580139, 0.00583118, 0.00583979, 0.0057252, 0.00525004, 0.00405134", \
            "0.00592391, 0.00583296, 0.00583948, 0.00584044, 0.00573928, 0.00529868, 0.00413851", \
            "0.00643226, 0.00607063, 0.00600414, 0.00595043, 0.00583592, 0.0054288, 0.00432963", \
            "0.00766364, 0.00684808, 0.00662814, 0.00642507, 0.00620998, 0.00579735, 0.00476927" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000275888, 0.000355137, 0.000365786, 0.000368812, 0.000370642, 0.00037172, 0.000371845", \
            "0.000137677, 0.000327042, 0.000349472, 0.000365088, 0.000375281, 0.000381706, 0.000385142", \
            "8.37603e-05, 0.000288316, 0.000323297, 0.000348582, 0.000365857, 0.000377075, 0.000383584", \
            "6.23616e-05, 0.000233796, 0.000280158, 0.000317849, 0.00034574, 0.000364799, 0.000376599", \
            "0.000145507, 0.000201104, 0.000241473, 0.000283004, 0.000319058, 0.000346387, 0.000364795", \
            "0.000534055, 0.000318179, 0.000304992, 0.000309897, 0.000326428, 0.000345885, 0.000362307", \
            "0.00167833, 0.000905988, 0.000749521, 0.000622607, 0.000531701, 0.000474619, 0.000441432" \
          );
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0028171;
      rise_capacitance : 0.00281644;
      fall_capacitance : 0.00281776;
      max_transition : 2.5074;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.00278619;
      rise_capacitance : 0.00280785;
      fall_capacitance : 0.00276452;
      max_transition : 2.5074;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.00264846;
      rise_capacitance : 0.00264789;
      fall_capacitance : 0.00264902;
      max_transition : 2.5074;
    }
    pin (B2) {
      direction : "input";
      capacitance : 0.00272196;
      rise_capacitance : 0.00274365;
      fall_capacitance : 0.00270026;
      max_transition : 2.5074;
    }
  }
}
