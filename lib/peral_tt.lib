/* peral_tt, written by peral.liberty from peral.characterise runs on build/extracted */
library (peral_tt) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (peral_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : peral_tt;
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
    cell_leakage_power : 46.2175;
    leakage_power () {
      value : 28.4537;
      when : "!A";
    }
    leakage_power () {
      value : 63.9812;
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
            "0.0198417, 0.0939529, 0.144821, 0.229188, 0.370427, 0.605811, 0.998074", \
            "0.0411561, 0.127849, 0.179025, 0.263512, 0.404841, 0.640287, 1.03259", \
            "0.0519894, 0.161628, 0.212825, 0.297335, 0.438695, 0.674171, 1.0665", \
            "0.0653582, 0.223227, 0.280846, 0.365405, 0.506747, 0.742225, 1.1346", \
            "0.0801397, 0.309123, 0.394641, 0.500375, 0.643423, 0.878826, 1.2711", \
            "0.0933743, 0.419729, 0.547304, 0.705708, 0.902877, 1.15216, 1.54438", \
            "0.0982236, 0.553674, 0.739774, 0.975681, 1.27223, 1.63862, 2.09099" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0123355, 0.118316, 0.19231, 0.314539, 0.519317, 0.860593, 1.4294", \
            "0.0297179, 0.118596, 0.192306, 0.314549, 0.519319, 0.860603, 1.42939", \
            "0.0428966, 0.126812, 0.193738, 0.314557, 0.51932, 0.860604, 1.42938", \
            "0.0635319, 0.160568, 0.214808, 0.32083, 0.519321, 0.860605, 1.42938", \
            "0.0960402, 0.237239, 0.289601, 0.372723, 0.541119, 0.861476, 1.42938", \
            "0.148619, 0.357645, 0.433909, 0.529198, 0.663141, 0.927112, 1.44008", \
            "0.237598, 0.540813, 0.656552, 0.798647, 0.975751, 1.20395, 1.61417" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0195158, 0.0865268, 0.13244, 0.208736, 0.336452, 0.549277, 0.903979", \
            "0.0430935, 0.122093, 0.168329, 0.244712, 0.372502, 0.585376, 0.940113", \
            "0.0567224, 0.15758, 0.203779, 0.280141, 0.407958, 0.62084, 0.975591", \
            "0.0758013, 0.222414, 0.275346, 0.351549, 0.479233, 0.692096, 1.04682", \
            "0.102037, 0.316934, 0.395851, 0.493156, 0.622686, 0.835204, 1.18973", \
            "0.137968, 0.448174, 0.566882, 0.71339, 0.895041, 1.12245, 1.47615", \
            "0.187935, 0.62627, 0.801717, 1.02204, 1.29695, 1.63495, 2.05113" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0104095, 0.100296, 0.162986, 0.266671, 0.440243, 0.729567, 1.21179", \
            "0.0266273, 0.100666, 0.163014, 0.266675, 0.440237, 0.729561, 1.21177", \
            "0.0393811, 0.108665, 0.164643, 0.266675, 0.440229, 0.729554, 1.21177", \
            "0.0596625, 0.141516, 0.185183, 0.273198, 0.440223, 0.729564, 1.21176", \
            "0.0919219, 0.214383, 0.257848, 0.323848, 0.462404, 0.730898, 1.21178", \
            "0.144393, 0.330255, 0.394992, 0.474601, 0.581678, 0.796098, 1.22389", \
            "0.233231, 0.509856, 0.610473, 0.731807, 0.880685, 1.06792, 1.39491" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00336401, 0.00355071, 0.00364549, 0.00368505, 0.00369459, 0.00367409, 0.00370392", \
            "0.00333464, 0.00349803, 0.00353496, 0.00358437, 0.00361658, 0.00363328, 0.00364751", \
            "0.00347231, 0.00346802, 0.00350688, 0.00355868, 0.00360098, 0.00362848, 0.00364991", \
            "0.00384269, 0.00353737, 0.00353267, 0.00355412, 0.00358657, 0.00361767, 0.0036439", \
            "0.00471774, 0.00390924, 0.0037879, 0.00370446, 0.00366456, 0.00365606, 0.00366189", \
            "0.00665437, 0.00502389, 0.00467587, 0.00436707, 0.00411813, 0.00394403, 0.00383586", \
            "0.0107624, 0.00788199, 0.00712165, 0.00637257, 0.00567327, 0.00507437, 0.0046074" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000635145, -0.000327087, -0.000304666, -0.000293206, -0.000285674, -0.000281097, -0.000278165", \
            "-0.000714727, -0.00048097, -0.000424361, -0.000381853, -0.00035196, -0.000332252, -0.000319681", \
            "-0.000589858, -0.000529882, -0.000472856, -0.00042202, -0.000381759, -0.000353193, -0.000334158", \
            "-0.000235349, -0.000488183, -0.000472913, -0.000440808, -0.000404084, -0.000372299, -0.000348447", \
            "0.000623491, -0.000153515, -0.000255575, -0.000316322, -0.000340538, -0.000342166, -0.000334718", \
            "0.00254389, 0.000914332, 0.000581827, 0.000294986, 7.26104e-05, -7.88942e-05, -0.000172701", \
            "0.00663836, 0.00369874, 0.00294724, 0.0022176, 0.00154726, 0.000985343, 0.00055495" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00277674;
      rise_capacitance : 0.00277612;
      fall_capacitance : 0.00277736;
      max_transition : 2.5074;
    }
  }
  cell (peral_dlhq_1) {
    area : 29.0304;
    cell_leakage_power : 57.1851;
    leakage_power () {
      value : 52.4318;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 46.519;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 52.6376;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 43.6841;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 74.4352;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 73.4029;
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
            "0.127121, 0.367966, 0.524132, 0.782236, 1.2141, 1.93366, 3.13281", \
            "0.157292, 0.398046, 0.55451, 0.812699, 1.24462, 1.96421, 3.16337", \
            "0.187718, 0.428167, 0.584692, 0.842965, 1.27496, 1.99461, 3.19381", \
            "0.239387, 0.481153, 0.637694, 0.896025, 1.3281, 2.04783, 3.24708", \
            "0.311392, 0.56126, 0.717559, 0.975749, 1.4078, 2.12755, 3.32684", \
            "0.403265, 0.671594, 0.827857, 1.08641, 1.51816, 2.23776, 3.437", \
            "0.511518, 0.819666, 0.975136, 1.23274, 1.66469, 2.38458, 3.58352" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0488397, 0.359741, 0.579044, 0.944852, 1.55774, 2.57923, 4.28173", \
            "0.0488496, 0.359741, 0.579141, 0.944872, 1.55774, 2.57924, 4.28174", \
            "0.0492689, 0.359777, 0.579131, 0.944903, 1.55777, 2.57925, 4.28173", \
            "0.0550475, 0.35981, 0.579155, 0.94489, 1.55777, 2.57925, 4.28174", \
            "0.0684447, 0.362043, 0.579983, 0.944942, 1.55777, 2.57925, 4.28174", \
            "0.0921637, 0.366687, 0.582255, 0.946667, 1.55868, 2.57926, 4.28174", \
            "0.128344, 0.379337, 0.586232, 0.948546, 1.56059, 2.58108, 4.28248" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.173791, 0.318882, 0.382063, 0.480184, 0.641287, 0.908879, 1.35445", \
            "0.200694, 0.345883, 0.409306, 0.507434, 0.668555, 0.936153, 1.38174", \
            "0.230311, 0.375411, 0.438861, 0.537008, 0.698139, 0.965762, 1.41138", \
            "0.290576, 0.436004, 0.499467, 0.597625, 0.758775, 1.02643, 1.47209", \
            "0.384545, 0.545186, 0.609135, 0.707327, 0.868384, 1.13598, 1.58166", \
            "0.512777, 0.706421, 0.773084, 0.872796, 1.0348, 1.30246, 1.74792", \
            "0.689567, 0.934319, 1.00641, 1.10855, 1.27055, 1.53837, 1.98498" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0516331, 0.165895, 0.231827, 0.353165, 0.566839, 0.929887, 1.53771", \
            "0.0516294, 0.165909, 0.231871, 0.35316, 0.566876, 0.929895, 1.53775", \
            "0.0516552, 0.165861, 0.231855, 0.353174, 0.566871, 0.929911, 1.53775", \
            "0.0544873, 0.165862, 0.231788, 0.353156, 0.566862, 0.929909, 1.53775", \
            "0.0717432, 0.172199, 0.234936, 0.354383, 0.567185, 0.929953, 1.53775", \
            "0.0990637, 0.191959, 0.247718, 0.362586, 0.571704, 0.932018, 1.53816", \
            "0.137628, 0.227613, 0.271067, 0.375723, 0.578345, 0.93634, 1.54172" \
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
            "0.12089, 0.361391, 0.517498, 0.775617, 1.2075, 1.92708, 3.12622", \
            "0.150368, 0.390754, 0.547211, 0.805373, 1.2373, 1.95691, 3.15608", \
            "0.178044, 0.418208, 0.574712, 0.832943, 1.26492, 1.98457, 3.18377", \
            "0.224341, 0.465975, 0.622514, 0.880806, 1.31285, 2.03256, 3.23181", \
            "0.290761, 0.539469, 0.695834, 0.954047, 1.38608, 2.10582, 3.3051", \
            "0.376866, 0.641374, 0.797558, 1.0557, 1.4875, 2.20711, 3.40635", \
            "0.477546, 0.77437, 0.930042, 1.18756, 1.61917, 2.33862, 3.53758" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0487169, 0.359775, 0.579069, 0.944846, 1.55774, 2.57923, 4.28173", \
            "0.0487149, 0.359779, 0.579148, 0.944893, 1.55773, 2.57924, 4.28174", \
            "0.0492384, 0.35976, 0.579139, 0.944905, 1.55777, 2.57923, 4.28173", \
            "0.0540633, 0.359785, 0.579135, 0.944906, 1.55777, 2.57925, 4.28173", \
            "0.0646083, 0.36152, 0.579615, 0.944935, 1.55777, 2.57925, 4.28173", \
            "0.0843113, 0.365896, 0.581266, 0.94575, 1.55814, 2.57926, 4.28174", \
            "0.114334, 0.376598, 0.585083, 0.947245, 1.55922, 2.58005, 4.28203" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.209836, 0.35274, 0.415966, 0.514047, 0.675169, 0.942813, 1.38847", \
            "0.241849, 0.385151, 0.448318, 0.546413, 0.707541, 0.97519, 1.42087", \
            "0.266306, 0.409694, 0.473111, 0.571206, 0.732341, 0.999997, 1.4457", \
            "0.301501, 0.444995, 0.508394, 0.606505, 0.767639, 1.03531, 1.48104", \
            "0.349687, 0.493064, 0.556295, 0.654343, 0.815477, 1.08318, 1.52897", \
            "0.410938, 0.554694, 0.618004, 0.715963, 0.87683, 1.14419, 1.59006", \
            "0.483084, 0.627152, 0.690392, 0.788357, 0.94937, 1.21689, 1.66249" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0514199, 0.164489, 0.231345, 0.352856, 0.566723, 0.929832, 1.5377", \
            "0.051505, 0.164547, 0.231313, 0.352957, 0.566816, 0.929896, 1.53775", \
            "0.0515267, 0.16458, 0.231331, 0.35296, 0.566819, 0.929895, 1.53775", \
            "0.0515121, 0.164632, 0.231398, 0.353013, 0.566828, 0.929905, 1.53775", \
            "0.0515918, 0.164309, 0.231086, 0.352744, 0.566758, 0.929892, 1.53775", \
            "0.0520573, 0.16455, 0.231113, 0.352436, 0.566011, 0.929246, 1.53739", \
            "0.0541203, 0.16423, 0.230903, 0.352469, 0.56626, 0.929064, 1.53671" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0060044, 0.00626369, 0.00630253, 0.00630362, 0.00618926, 0.0057483, 0.00465305", \
            "0.00590734, 0.0061414, 0.00618385, 0.00619224, 0.00608646, 0.00565575, 0.0045703", \
            "0.0058441, 0.00604852, 0.00608893, 0.00610538, 0.00600985, 0.00559048, 0.00451716", \
            "0.00583825, 0.00600111, 0.00604618, 0.00607156, 0.00599333, 0.00559774, 0.00454933", \
            "0.00600089, 0.00609937, 0.00614263, 0.00617517, 0.00612285, 0.00577686, 0.00478742", \
            "0.00652141, 0.00652039, 0.00655339, 0.00658798, 0.00657395, 0.00632071, 0.00546028", \
            "0.00780765, 0.0076334, 0.00764571, 0.00767011, 0.00768589, 0.00756888, 0.00695957" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00849298, 0.00863097, 0.0086486, 0.00867793, 0.00868578, 0.00867409, 0.00869836", \
            "0.00836391, 0.00851179, 0.00852901, 0.00854464, 0.00855381, 0.00855939, 0.00856916", \
            "0.00832415, 0.0084651, 0.00848635, 0.00850304, 0.00851459, 0.00852472, 0.00853848", \
            "0.00834881, 0.00845452, 0.00848021, 0.00849909, 0.00851453, 0.00853069, 0.00855162", \
            "0.008596, 0.00860455, 0.00863033, 0.00865056, 0.00866845, 0.00869116, 0.00872148", \
            "0.00926833, 0.00908673, 0.00910183, 0.00911787, 0.0091337, 0.00915662, 0.00919686", \
            "0.0107652, 0.0102699, 0.0102561, 0.0102548, 0.0102588, 0.0102713, 0.0103081" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0066221, 0.00686596, 0.00690508, 0.00690649, 0.00679433, 0.00635783, 0.00526501", \
            "0.00642443, 0.00666832, 0.00670601, 0.00671292, 0.00660884, 0.00618157, 0.00510002", \
            "0.00635552, 0.00657136, 0.00660737, 0.006621, 0.00652553, 0.00611042, 0.00504082", \
            "0.00638304, 0.00656763, 0.00661395, 0.00663676, 0.0065578, 0.00616554, 0.0051228", \
            "0.00668843, 0.00681661, 0.00686134, 0.0068937, 0.0068425, 0.00650009, 0.00551864", \
            "0.00762523, 0.00766627, 0.00770396, 0.00774077, 0.00772861, 0.007481, 0.00663127", \
            "0.00985631, 0.00975579, 0.00977635, 0.00980638, 0.00982725, 0.00971707, 0.00912056" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00834561, 0.00849872, 0.00853686, 0.008592, 0.00855827, 0.00856346, 0.00857326", \
            "0.00812547, 0.00827996, 0.00829561, 0.00831705, 0.00831886, 0.00833556, 0.00833794", \
            "0.00807787, 0.0082387, 0.00826265, 0.0082721, 0.00828222, 0.00829223, 0.00830951", \
            "0.00811952, 0.00827704, 0.00829587, 0.00831256, 0.00832111, 0.00833304, 0.0083527", \
            "0.00833047, 0.00848427, 0.00850579, 0.00852111, 0.0085343, 0.0085486, 0.00857255", \
            "0.0088767, 0.00902157, 0.00904475, 0.00906092, 0.00907408, 0.009091, 0.00912093", \
            "0.010159, 0.0102846, 0.0103101, 0.0103292, 0.0103444, 0.0103573, 0.0103876" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00167415;
      rise_capacitance : 0.00167376;
      fall_capacitance : 0.00167453;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.094377, 0.238742, 0.360758, 0.48256", \
            "0.250338, 0.350128, 0.451989, 0.558718", \
            "0.362374, 0.444585, 0.543336, 0.657736", \
            "0.468714, 0.542158, 0.645828, 0.768802" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.111661, 0.0194575, -0.0441973, -0.112501", \
            "0.287498, 0.182174, 0.118618, 0.0477064", \
            "0.451455, 0.332231, 0.259196, 0.185149", \
            "0.633526, 0.503675, 0.42105, 0.335934" \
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
            "-0.0929146, -0.236627, -0.359236, -0.481809", \
            "-0.248604, -0.347793, -0.449604, -0.558133", \
            "-0.360254, -0.440606, -0.542795, -0.65639", \
            "-0.467427, -0.53768, -0.643793, -0.767343" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.10257, -0.010625, 0.0532977, 0.121717", \
            "-0.277667, -0.171343, -0.10665, -0.0365515", \
            "-0.436917, -0.315652, -0.243546, -0.168541", \
            "-0.613511, -0.479788, -0.397379, -0.313945" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000872018, -0.000886232, -0.00089049, -0.000895092, -0.000900939, -0.000909717, -0.000923804");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00115171, 0.00116351, 0.00116537, 0.00116751, 0.00116946, 0.00117118, 0.00117316");
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000520666, -0.000531266, -0.000531173, -0.000531107, -0.000530992, -0.000530656, -0.000530356");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000661107, 0.000667456, 0.00066798, 0.000667556, 0.000665947, 0.000662527, 0.000656265");
        }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      capacitance : 0.0030987;
      rise_capacitance : 0.00309388;
      fall_capacitance : 0.00310352;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.0891434, 0.29825, 0.41926, 0.509924");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00049021, 0.000314718, 0.000295153, 0.000351075, 0.000567861, 0.00112884, 0.00242147");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00419241, 0.00402529, 0.00402723, 0.00409755, 0.00432039, 0.00487034, 0.0061289");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000211606, 3.80851e-05, 2.05276e-05, 7.86806e-05, 0.000297694, 0.000861371, 0.00215814");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00445134, 0.00429288, 0.00429201, 0.00436075, 0.00458166, 0.00512998, 0.00638689");
        }
      }
    }
  }
  cell (peral_a22oi_1) {
    area : 14.5152;
    cell_leakage_power : 103.46;
    leakage_power () {
      value : 67.6272;
      when : "!A1&!A2&!B1&!B2";
    }
    leakage_power () {
      value : 82.9506;
      when : "!A1&!A2&!B1&B2";
    }
    leakage_power () {
      value : 62.3957;
      when : "!A1&!A2&B1&!B2";
    }
    leakage_power () {
      value : 162.974;
      when : "!A1&!A2&B1&B2";
    }
    leakage_power () {
      value : 82.9507;
      when : "!A1&A2&!B1&!B2";
    }
    leakage_power () {
      value : 98.2742;
      when : "!A1&A2&!B1&B2";
    }
    leakage_power () {
      value : 77.7193;
      when : "!A1&A2&B1&!B2";
    }
    leakage_power () {
      value : 166.718;
      when : "!A1&A2&B1&B2";
    }
    leakage_power () {
      value : 62.3957;
      when : "A1&!A2&!B1&!B2";
    }
    leakage_power () {
      value : 77.7192;
      when : "A1&!A2&!B1&B2";
    }
    leakage_power () {
      value : 57.1641;
      when : "A1&!A2&B1&!B2";
    }
    leakage_power () {
      value : 166.718;
      when : "A1&!A2&B1&B2";
    }
    leakage_power () {
      value : 117.328;
      when : "A1&A2&!B1&!B2";
    }
    leakage_power () {
      value : 135.725;
      when : "A1&A2&!B1&B2";
    }
    leakage_power () {
      value : 135.725;
      when : "A1&A2&B1&!B2";
    }
    leakage_power () {
      value : 100.976;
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
            "0.0588896, 0.213424, 0.31969, 0.495526, 0.789716, 1.27985, 2.09659", \
            "0.0854353, 0.241258, 0.3481, 0.524251, 0.818711, 1.30906, 2.12596", \
            "0.105087, 0.265831, 0.37286, 0.5492, 0.843832, 1.33431, 2.15132", \
            "0.132135, 0.314622, 0.42185, 0.598416, 0.893277, 1.38396, 2.20111", \
            "0.165589, 0.402473, 0.519573, 0.696889, 0.992062, 1.48301, 2.30038", \
            "0.20527, 0.528413, 0.678035, 0.886164, 1.18958, 1.68107, 2.49874", \
            "0.252125, 0.696544, 0.899044, 1.17139, 1.54689, 2.07681, 2.89592" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0456049, 0.259011, 0.40728, 0.652323, 1.06262, 1.74631, 2.88571", \
            "0.048728, 0.259011, 0.407238, 0.652346, 1.06261, 1.74631, 2.88571", \
            "0.0598695, 0.25903, 0.407237, 0.652347, 1.06261, 1.74631, 2.88571", \
            "0.0816759, 0.268202, 0.409204, 0.652347, 1.06261, 1.74631, 2.88571", \
            "0.121426, 0.311975, 0.437591, 0.663092, 1.06281, 1.74631, 2.88571", \
            "0.187626, 0.412999, 0.538024, 0.737053, 1.10067, 1.75213, 2.88571", \
            "0.290651, 0.582144, 0.729171, 0.944894, 1.27749, 1.85925, 2.91725" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0459007, 0.158801, 0.235852, 0.363373, 0.57662, 0.932063, 1.52466", \
            "0.0759269, 0.189573, 0.266995, 0.394643, 0.607984, 0.963413, 1.55604", \
            "0.0999663, 0.220475, 0.297894, 0.425557, 0.63892, 0.994385, 1.58702", \
            "0.134246, 0.283467, 0.360553, 0.487993, 0.701244, 1.05668, 1.64929", \
            "0.181206, 0.391317, 0.485317, 0.61446, 0.827008, 1.18203, 1.77436", \
            "0.244736, 0.54023, 0.674489, 0.849968, 1.08109, 1.43434, 2.02547", \
            "0.331072, 0.740581, 0.931513, 1.18337, 1.51292, 1.93891, 2.53181" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0373767, 0.185684, 0.288505, 0.458415, 0.742771, 1.22194, 2.01129", \
            "0.0441875, 0.185689, 0.288548, 0.458438, 0.742768, 1.22193, 2.01128", \
            "0.0603942, 0.186586, 0.288523, 0.458419, 0.742756, 1.22194, 2.01129", \
            "0.0874375, 0.204914, 0.294878, 0.458455, 0.742764, 1.22193, 2.01128", \
            "0.129684, 0.272473, 0.344587, 0.483077, 0.745735, 1.22194, 2.01129", \
            "0.194569, 0.398441, 0.485394, 0.60389, 0.818613, 1.24152, 2.01129", \
            "0.296206, 0.592125, 0.716601, 0.877264, 1.09094, 1.43052, 2.08798" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00806003, 0.00818404, 0.00825175, 0.00831005, 0.00833975, 0.00833518, 0.00837242", \
            "0.00784318, 0.00811476, 0.00817656, 0.00824166, 0.00829263, 0.00832564, 0.00834298", \
            "0.0078101, 0.00803939, 0.00811608, 0.00819492, 0.00826115, 0.00830897, 0.00833524", \
            "0.00787243, 0.00797736, 0.00805003, 0.00813209, 0.00821259, 0.00827801, 0.00831615", \
            "0.00824371, 0.00806653, 0.00807832, 0.00811908, 0.00818267, 0.00824955, 0.00829577", \
            "0.00949877, 0.00867502, 0.00852459, 0.00841532, 0.00835683, 0.00834337, 0.00834666", \
            "0.0127036, 0.0107184, 0.0102023, 0.00972323, 0.00931268, 0.00899655, 0.00877355" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000693092, 0.000823996, 0.000846424, 0.000863451, 0.000881352, 0.00081875, 0.000837581", \
            "0.000482909, 0.000688906, 0.000735573, 0.000775419, 0.000809307, 0.000745557, 0.000769513", \
            "0.000502569, 0.000640988, 0.000694256, 0.000742666, 0.000784889, 0.000728948, 0.000756276", \
            "0.000709912, 0.000657701, 0.000688181, 0.0007276, 0.000768969, 0.000719559, 0.000748245", \
            "0.00134047, 0.000924172, 0.000864013, 0.000833479, 0.000828539, 0.000756389, 0.00076927", \
            "0.00288437, 0.00187083, 0.00160715, 0.00137794, 0.00120147, 0.000993851, 0.000921749", \
            "0.00633307, 0.00444358, 0.00380838, 0.00316516, 0.00256753, 0.00193448, 0.00156872" \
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
            "0.0653314, 0.21971, 0.325957, 0.501816, 0.796042, 1.28621, 2.10296", \
            "0.0924952, 0.247953, 0.354683, 0.530764, 0.825166, 1.31548, 2.13237", \
            "0.113872, 0.272815, 0.379684, 0.555895, 0.85041, 1.34082, 2.15777", \
            "0.144008, 0.321937, 0.429004, 0.605395, 0.900072, 1.39061, 2.20767", \
            "0.182644, 0.411233, 0.527197, 0.704219, 0.999172, 1.48991, 2.30711", \
            "0.230207, 0.540285, 0.687884, 0.894484, 1.19707, 1.68832, 2.50575", \
            "0.289849, 0.714175, 0.91313, 1.18265, 1.55607, 2.08453, 2.90334" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0515154, 0.265472, 0.413872, 0.659065, 1.06948, 1.75333, 2.89288", \
            "0.0538074, 0.265447, 0.413847, 0.659064, 1.06948, 1.75332, 2.89288", \
            "0.0640464, 0.265489, 0.413841, 0.659067, 1.06948, 1.75332, 2.89288", \
            "0.0857354, 0.273985, 0.415611, 0.659067, 1.06948, 1.75332, 2.89288", \
            "0.125513, 0.316385, 0.443135, 0.669379, 1.06965, 1.75332, 2.89288", \
            "0.190497, 0.417043, 0.54228, 0.742253, 1.10686, 1.75897, 2.89288", \
            "0.289149, 0.585353, 0.732904, 0.949034, 1.28218, 1.86524, 2.92408" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0501206, 0.162826, 0.239964, 0.367478, 0.580715, 0.936154, 1.52875", \
            "0.0784618, 0.192288, 0.269719, 0.39735, 0.610677, 0.966086, 1.55871", \
            "0.101316, 0.220675, 0.298241, 0.425982, 0.639387, 0.994866, 1.58752", \
            "0.135503, 0.277592, 0.355456, 0.483388, 0.696945, 1.05256, 1.64527", \
            "0.18287, 0.375422, 0.466891, 0.598331, 0.812251, 1.16812, 1.76097", \
            "0.247656, 0.519795, 0.642964, 0.809218, 1.04207, 1.39886, 1.99211", \
            "0.337817, 0.722301, 0.896965, 1.12674, 1.43328, 1.85046, 2.45372" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037371, 0.185682, 0.288542, 0.458431, 0.742752, 1.22194, 2.01129", \
            "0.0410992, 0.185674, 0.288525, 0.458426, 0.742772, 1.22193, 2.01128", \
            "0.0521632, 0.186397, 0.288528, 0.458423, 0.742752, 1.22194, 2.01129", \
            "0.0740302, 0.199419, 0.293449, 0.458505, 0.742766, 1.22194, 2.01129", \
            "0.112731, 0.248961, 0.329719, 0.477331, 0.745889, 1.22193, 2.01128", \
            "0.174309, 0.349073, 0.435835, 0.567305, 0.800486, 1.23883, 2.01129", \
            "0.267554, 0.5162, 0.625797, 0.778167, 1.00464, 1.38008, 2.07312" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00901156, 0.00906012, 0.00911823, 0.00917559, 0.00920923, 0.00921462, 0.00925954", \
            "0.00885778, 0.00903386, 0.00907741, 0.00913084, 0.00917728, 0.009212, 0.00923592", \
            "0.0088303, 0.00898969, 0.00904334, 0.00910395, 0.00915981, 0.00920347, 0.00923281", \
            "0.00888354, 0.0089602, 0.00901179, 0.00907187, 0.0091345, 0.0091888, 0.00922419", \
            "0.00922235, 0.00906879, 0.00907092, 0.00909492, 0.00913793, 0.00918696, 0.00922358", \
            "0.0103988, 0.00968392, 0.00953539, 0.00942093, 0.00934904, 0.00931732, 0.00930445", \
            "0.0134004, 0.011742, 0.0112378, 0.0107591, 0.010342, 0.0100128, 0.00977227" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000780828, 0.000882661, 0.000902451, 0.00091802, 0.000934939, 0.000871454, 0.000890046", \
            "0.000580381, 0.000766053, 0.000807246, 0.000841076, 0.000870604, 0.000802832, 0.000825246", \
            "0.00053485, 0.000710353, 0.000761992, 0.000807043, 0.000845997, 0.000786203, 0.000812106", \
            "0.000589555, 0.000677295, 0.000724548, 0.000773512, 0.000819573, 0.000770988, 0.000800647", \
            "0.000972849, 0.000803821, 0.000799165, 0.000811403, 0.000835995, 0.000783122, 0.000806661", \
            "0.00221939, 0.00147191, 0.00130762, 0.00117503, 0.00108071, 0.000941926, 0.000908484", \
            "0.00526308, 0.00359058, 0.00307287, 0.00257318, 0.0021293, 0.00166253, 0.0014025" \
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
            "0.0483926, 0.203087, 0.309318, 0.48508, 0.77917, 1.26919, 2.08579", \
            "0.076027, 0.231058, 0.337742, 0.513748, 0.808033, 1.29818, 2.11487", \
            "0.097301, 0.259368, 0.366046, 0.542103, 0.836468, 1.32669, 2.14343", \
            "0.125833, 0.317455, 0.423711, 0.59952, 0.893806, 1.38403, 2.2008", \
            "0.162388, 0.42477, 0.54131, 0.716225, 1.00977, 1.49956, 2.3161", \
            "0.208068, 0.568989, 0.732673, 0.947392, 1.24456, 1.73262, 2.54792", \
            "0.262332, 0.751365, 0.979678, 1.28253, 1.68151, 2.20443, 3.01618" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0455396, 0.258998, 0.407281, 0.652328, 1.06262, 1.74631, 2.88571", \
            "0.0528765, 0.258998, 0.407245, 0.652344, 1.06261, 1.7463, 2.88571", \
            "0.070315, 0.258936, 0.407276, 0.652344, 1.06261, 1.74631, 2.88571", \
            "0.0979613, 0.272651, 0.409421, 0.652348, 1.06261, 1.74631, 2.88571", \
            "0.140323, 0.335705, 0.450398, 0.665567, 1.06261, 1.74631, 2.88571", \
            "0.206248, 0.471347, 0.590624, 0.770242, 1.11167, 1.75039, 2.88571", \
            "0.312972, 0.675705, 0.839238, 1.05584, 1.35743, 1.89572, 2.91832" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0346777, 0.14656, 0.223568, 0.351152, 0.564703, 0.920438, 1.5129", \
            "0.062338, 0.177503, 0.254873, 0.382636, 0.596282, 0.952098, 1.5446", \
            "0.080733, 0.20837, 0.285773, 0.413547, 0.627236, 0.983083, 1.57561", \
            "0.106279, 0.271263, 0.348349, 0.475933, 0.689523, 1.04534, 1.63786", \
            "0.140672, 0.373865, 0.471554, 0.602267, 0.815193, 1.17059, 1.76288", \
            "0.186198, 0.51427, 0.654327, 0.834532, 1.06905, 1.42274, 2.01386", \
            "0.247474, 0.701061, 0.900773, 1.16015, 1.49576, 1.92611, 2.51998" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0352958, 0.182478, 0.284985, 0.454592, 0.738647, 1.21206, 2.00113", \
            "0.0474309, 0.182458, 0.285031, 0.454625, 0.738647, 1.21207, 2.00113", \
            "0.0660078, 0.18414, 0.285031, 0.454617, 0.73863, 1.21206, 2.00113", \
            "0.0958813, 0.20505, 0.292858, 0.454713, 0.738644, 1.21207, 2.00113", \
            "0.142796, 0.276184, 0.345787, 0.481596, 0.742232, 1.21205, 2.00112", \
            "0.184431, 0.405206, 0.490027, 0.606356, 0.817866, 1.23269, 2.00113", \
            "0.288294, 0.605556, 0.726087, 0.883599, 1.09473, 1.42445, 2.07946" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00633555, 0.00648584, 0.00653481, 0.00656813, 0.00658188, 0.00657378, 0.00657638", \
            "0.00615319, 0.00639016, 0.00644186, 0.00649338, 0.00652995, 0.00654985, 0.00654814", \
            "0.00620193, 0.00633406, 0.00639405, 0.0064556, 0.00650563, 0.00653551, 0.00654269", \
            "0.00644159, 0.00634519, 0.00637708, 0.00642556, 0.00647739, 0.00651641, 0.00653056", \
            "0.00710087, 0.00661534, 0.00654514, 0.00651291, 0.00651449, 0.00653089, 0.00653614", \
            "0.00868138, 0.00755146, 0.00727851, 0.00704066, 0.0068611, 0.0067443, 0.0066667", \
            "0.0122224, 0.0100414, 0.00941111, 0.00877695, 0.0081847, 0.00768614, 0.00730147" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000101873, 0.000296862, 0.000320315, 0.000329262, 0.000335094, 0.00033874, 0.00034111", \
            "-7.14807e-05, 0.000208541, 0.000257432, 0.000292913, 0.000317262, 0.000333087, 0.000343181", \
            "-2.33505e-05, 0.000156655, 0.000215167, 0.000262371, 0.000297241, 0.000321006, 0.000336546", \
            "0.000222335, 0.000159078, 0.000197629, 0.00024048, 0.000278624, 0.000307754, 0.000328112", \
            "0.000900916, 0.000400757, 0.000346183, 0.000323763, 0.000322775, 0.00033104, 0.000340722", \
            "0.002673, 0.00130199, 0.00103576, 0.000815258, 0.000652409, 0.000543767, 0.00047489", \
            "0.00645316, 0.00376805, 0.00311538, 0.00248099, 0.00190891, 0.00144128, 0.00108812" \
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
            "0.0549364, 0.209383, 0.315583, 0.491363, 0.785485, 1.27552, 2.09214", \
            "0.083019, 0.237749, 0.344325, 0.520258, 0.814484, 1.3046, 2.12127", \
            "0.107152, 0.266312, 0.372858, 0.548784, 0.843041, 1.33319, 2.14988", \
            "0.139852, 0.324658, 0.430809, 0.606474, 0.900587, 1.39067, 2.20734", \
            "0.182162, 0.433885, 0.548684, 0.723488, 1.01686, 1.50645, 2.32282", \
            "0.23601, 0.582459, 0.743322, 0.955706, 1.25199, 1.73985, 2.55493", \
            "0.30352, 0.771809, 0.995931, 1.2951, 1.69106, 2.21206, 3.02356" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0514806, 0.265445, 0.413873, 0.659067, 1.06948, 1.75333, 2.89288", \
            "0.0569013, 0.265471, 0.413852, 0.65906, 1.06949, 1.75332, 2.89288", \
            "0.0735994, 0.26543, 0.413857, 0.659074, 1.06947, 1.75333, 2.89288", \
            "0.102101, 0.277983, 0.415712, 0.659072, 1.06948, 1.75332, 2.89288", \
            "0.145636, 0.339297, 0.455283, 0.671605, 1.06948, 1.75333, 2.89288", \
            "0.211061, 0.474914, 0.593882, 0.77463, 1.11743, 1.75718, 2.89288", \
            "0.313146, 0.679163, 0.842642, 1.05905, 1.36125, 1.90114, 2.92498" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039053, 0.150591, 0.227692, 0.355273, 0.568799, 0.924535, 1.51699", \
            "0.0657932, 0.180185, 0.257586, 0.385316, 0.598968, 0.95477, 1.54727", \
            "0.0846236, 0.208485, 0.286073, 0.413943, 0.627683, 0.983559, 1.5761", \
            "0.111165, 0.265023, 0.343157, 0.471268, 0.685202, 1.04121, 1.63384", \
            "0.14608, 0.359125, 0.453203, 0.586023, 0.800385, 1.15667, 1.74947", \
            "0.192663, 0.496474, 0.624479, 0.794361, 1.0298, 1.3872, 1.98047", \
            "0.257807, 0.686392, 0.86928, 1.10567, 1.41715, 1.83757, 2.44182" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0353143, 0.182435, 0.28504, 0.454625, 0.738633, 1.21206, 2.00113", \
            "0.0418842, 0.182477, 0.284988, 0.454603, 0.738649, 1.21206, 2.00113", \
            "0.055229, 0.183693, 0.285033, 0.45462, 0.738628, 1.21206, 2.00113", \
            "0.0801922, 0.198388, 0.290895, 0.454844, 0.738641, 1.21205, 2.00112", \
            "0.123829, 0.250826, 0.329486, 0.475076, 0.742198, 1.21207, 2.00113", \
            "0.16713, 0.354074, 0.438585, 0.568071, 0.798679, 1.22966, 2.00113", \
            "0.260923, 0.527335, 0.633178, 0.782419, 1.00628, 1.37289, 2.0641" \
          );
        }
      }
      internal_power () {
        related_pin : "B2";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00730791, 0.00737529, 0.00741403, 0.00744662, 0.00746464, 0.00746529, 0.00747554", \
            "0.00716859, 0.00732071, 0.00735473, 0.00739491, 0.00742789, 0.00744827, 0.00745312", \
            "0.00721482, 0.00729299, 0.0073316, 0.00737599, 0.00741515, 0.00744325, 0.00745109", \
            "0.00744134, 0.00733303, 0.0073465, 0.00737492, 0.00741009, 0.007438, 0.0074506", \
            "0.00807652, 0.0076227, 0.00754404, 0.00749669, 0.0074792, 0.007479, 0.00747468", \
            "0.00959671, 0.00857366, 0.0083007, 0.00805646, 0.00786366, 0.00772995, 0.00763509", \
            "0.0129556, 0.0110966, 0.0104721, 0.00983323, 0.00922994, 0.00871604, 0.00831172" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000199058, 0.000345449, 0.000365799, 0.000372642, 0.000377125, 0.000379909, 0.000381792", \
            "-6.13806e-06, 0.000269291, 0.000312686, 0.00034324, 0.000364031, 0.000377487, 0.000386038", \
            "-3.87771e-05, 0.000205842, 0.000264522, 0.000309886, 0.000342737, 0.000364835, 0.000379151", \
            "4.63087e-05, 0.000158264, 0.00021523, 0.000268898, 0.000312918, 0.000345035, 0.000366896", \
            "0.000489675, 0.000269081, 0.000269628, 0.000288685, 0.000316361, 0.000342988, 0.000364021", \
            "0.00196903, 0.000911575, 0.000743802, 0.000615443, 0.00052901, 0.000477124, 0.000447445", \
            "0.00536485, 0.00295565, 0.00241891, 0.00192404, 0.00149696, 0.00115917, 0.000909744" \
          );
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00291924;
      rise_capacitance : 0.00291854;
      fall_capacitance : 0.00291994;
      max_transition : 2.5074;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0028909;
      rise_capacitance : 0.00291338;
      fall_capacitance : 0.00286842;
      max_transition : 2.5074;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.00274796;
      rise_capacitance : 0.00274736;
      fall_capacitance : 0.00274856;
      max_transition : 2.5074;
    }
    pin (B2) {
      direction : "input";
      capacitance : 0.00282398;
      rise_capacitance : 0.00284649;
      fall_capacitance : 0.00280146;
      max_transition : 2.5074;
    }
  }
}
