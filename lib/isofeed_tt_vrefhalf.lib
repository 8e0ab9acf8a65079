library (isofeed_tt_vrefhalf) {
  comment : "written by python3 -m isofeed.liberty from the project's ngspice runs on extracted netlists";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 90;
  output_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.008, 0.03");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.4");
    index_2 ("0.02, 0.4");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.008, 0.03");
  }
  cell (ftl_hs_carry) {
    area : 23.5872;
    cell_leakage_power : 6.07652e+07;
    leakage_power () {
      value : 35.7955;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 63.4217;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 82.1286;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 1.18869e+08;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 82.1286;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 1.18869e+08;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 1.23429e+08;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 1.24955e+08;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00539959;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00550748;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00306662;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00203767;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00463079;
    }
    pin (VREF) {
      direction : input;
    }
    pin (CON) {
      direction : output;
      function : "!((A&B)|(A&CI)|(B&CI))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.138302, 0.230467, 0.518836", \
          "0.121302, 0.210894, 0.497753", \
          "0.0817035, 0.163661, 0.440591" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0761883, 0.133234, 0.312072", \
          "0.0873073, 0.139982, 0.312756", \
          "0.13225, 0.175396, 0.333749" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.199042, 0.318026, 0.68933", \
          "0.233069, 0.349156, 0.718812", \
          "0.402833, 0.502352, 0.849736" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.113975, 0.191779, 0.433883", \
          "0.120244, 0.192613, 0.433468", \
          "0.214917, 0.261878, 0.460043" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.139168, 0.231373, 0.519825", \
          "0.12223, 0.211823, 0.498704", \
          "0.082259, 0.164444, 0.441621" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0762503, 0.133231, 0.312042", \
          "0.087729, 0.140277, 0.312693", \
          "0.132331, 0.175582, 0.334405" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.198921, 0.317983, 0.689344", \
          "0.233329, 0.3494, 0.719065", \
          "0.403391, 0.502875, 0.850207" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.114025, 0.191813, 0.433883", \
          "0.120447, 0.192687, 0.433484", \
          "0.21515, 0.262094, 0.460173" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.11919, 0.204712, 0.473129", \
          "0.0957855, 0.177859, 0.445027", \
          "0.0279563, 0.0979555, 0.352316" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0695968, 0.122248, 0.288056", \
          "0.0803711, 0.128837, 0.290132", \
          "0.152341, 0.187966, 0.31843" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.190277, 0.308628, 0.679258", \
          "0.22914, 0.344056, 0.712022", \
          "0.416059, 0.514372, 0.857733" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.11339, 0.191428, 0.433759", \
          "0.12195, 0.193088, 0.433331", \
          "0.226459, 0.271839, 0.463944" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0118729, 0.0119465, 0.0119842", \
          "0.00928845, 0.00924918, 0.00921787", \
          "0.00333397, 0.00261941, 0.00144564" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00758107, -0.0106708, -0.0204811", \
          "-0.0100683, -0.0132765, -0.0231558", \
          "-0.0202254, -0.0240531, -0.0348167" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0119558, 0.0120351, 0.0120773", \
          "0.00935913, 0.00932574, 0.00930312", \
          "0.00339705, 0.00268515, 0.00151792" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00756488, -0.0106517, -0.0204581", \
          "-0.0100849, -0.0132928, -0.0231682", \
          "-0.0202699, -0.0240979, -0.0348616" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00930605, 0.00931693, 0.00930958", \
          "0.00590275, 0.00585375, 0.00579221", \
          "-0.00508616, -0.00557179, -0.00627471" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00632541, -0.00945009, -0.0192958", \
          "-0.00901339, -0.0122514, -0.0221771", \
          "-0.0201248, -0.0239036, -0.0346466" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_even) {
    area : 39.9168;
    cell_leakage_power : 4.84951e+07;
    leakage_power () {
      value : 222007;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 9.74495e+07;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 9.74501e+07;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 316885;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 9.74501e+07;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 316912;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 627581;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 9.4128e+07;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00248619;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00245187;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00635259;
    }
    pin (CON) {
      direction : input;
      capacitance : 0.00155112;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00192535;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00447863;
    }
    pin (VREF) {
      direction : input;
    }
    pin (S) {
      direction : output;
      function : "((A&B&CI)|(CON&(A|B|CI)))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.3155, 0.474614, 0.92703", \
          "0.347754, 0.507116, 0.959572", \
          "0.414476, 0.573633, 1.026" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0768121, 0.163279, 0.439976", \
          "0.0769597, 0.163236, 0.439976", \
          "0.07668, 0.163295, 0.439991" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.18889, 0.268441, 0.490084", \
          "0.219296, 0.298992, 0.520919", \
          "0.273669, 0.353367, 0.575045" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0359604, 0.0769948, 0.209699", \
          "0.0362889, 0.0771032, 0.20978", \
          "0.0362991, 0.0770191, 0.209756" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.308993, 0.468198, 0.920554", \
          "0.341646, 0.50076, 0.953186", \
          "0.40808, 0.567462, 1.01994" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0769119, 0.163267, 0.43999", \
          "0.0768027, 0.163273, 0.439972", \
          "0.0769665, 0.163263, 0.439977" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.194851, 0.274693, 0.496901", \
          "0.225405, 0.305303, 0.527421", \
          "0.279214, 0.358914, 0.581392" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0366071, 0.0777226, 0.210397", \
          "0.0364236, 0.0775392, 0.210353", \
          "0.0365233, 0.077503, 0.210427" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.23046, 0.389857, 0.842298", \
          "0.260162, 0.41914, 0.871527", \
          "0.429051, 0.586678, 1.03737" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0769325, 0.163167, 0.439969", \
          "0.0768098, 0.163321, 0.439977", \
          "0.0814402, 0.165565, 0.440492" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.146254, 0.225845, 0.447723", \
          "0.142819, 0.222193, 0.443928", \
          "0.13033, 0.223269, 0.453235" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0359803, 0.0771541, 0.209951", \
          "0.0369027, 0.0776218, 0.209888", \
          "0.0522645, 0.0962233, 0.225225" \
          );
        }
      }
      timing () {
        related_pin : "CON";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.118733, 0.214232, 0.492207", \
          "0.150896, 0.246029, 0.52414", \
          "0.290606, 0.393255, 0.670119" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0397998, 0.0906683, 0.260437", \
          "0.0400638, 0.0909471, 0.260407", \
          "0.0601746, 0.11562, 0.265348" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.119562, 0.198657, 0.419918", \
          "0.114905, 0.193572, 0.414847", \
          "0.089414, 0.185924, 0.414625" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0348392, 0.0760786, 0.209003", \
          "0.0359299, 0.0763817, 0.209099", \
          "0.0571337, 0.10209, 0.225746" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "-0.0016993, -0.0017475, -0.0017431", \
          "-0.00433475, -0.0043829, -0.00439658", \
          "-0.0101379, -0.0101865, -0.0102711" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0238929, 0.0240035, 0.0240961", \
          "0.0266254, 0.0267353, 0.0268281", \
          "0.0323067, 0.0324124, 0.0325059" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00204721, -0.00209613, -0.00208857", \
          "-0.00468608, -0.00473494, -0.00474444", \
          "-0.0105015, -0.0105512, -0.0106284" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0239082, 0.0240105, 0.0241043", \
          "0.0266165, 0.0267178, 0.0268119", \
          "0.0322749, 0.0323705, 0.0324655" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00332454, -0.00336416, -0.00331974", \
          "-0.00355702, -0.00362289, -0.00360077", \
          "-0.00541402, -0.00562504, -0.00586842" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0124164, 0.0125448, 0.0126387", \
          "0.0118201, 0.0119014, 0.0119989", \
          "0.0127156, 0.01268, 0.0127284" \
          );
        }
      }
      internal_power () {
        related_pin : "CON";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00155765, 0.00173724, 0.00187281", \
          "0.00168687, 0.00180226, 0.00194583", \
          "0.00218872, 0.00951216, 0.00955033" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0177158, 0.017839, 0.0179279", \
          "0.0168132, 0.0168945, 0.01699", \
          "0.0170422, 0.0169998, 0.0164757" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_odd) {
    area : 39.9168;
    cell_leakage_power : 4.84952e+07;
    leakage_power () {
      value : 627633;
      when : "!A&!B&!CIN";
    }
    leakage_power () {
      value : 9.41281e+07;
      when : "!A&!B&CIN";
    }
    leakage_power () {
      value : 9.74501e+07;
      when : "!A&B&!CIN";
    }
    leakage_power () {
      value : 316935;
      when : "!A&B&CIN";
    }
    leakage_power () {
      value : 9.74501e+07;
      when : "A&!B&!CIN";
    }
    leakage_power () {
      value : 316908;
      when : "A&!B&CIN";
    }
    leakage_power () {
      value : 222001;
      when : "A&B&!CIN";
    }
    leakage_power () {
      value : 9.74495e+07;
      when : "A&B&CIN";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00249465;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00249543;
    }
    pin (CIN) {
      direction : input;
      capacitance : 0.00635174;
    }
    pin (CO) {
      direction : input;
      capacitance : 0.00191772;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00193107;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00449956;
    }
    pin (VREF) {
      direction : input;
    }
    pin (S) {
      direction : output;
      function : "!((!A&!B&CIN)|(CO&(!A|!B|CIN)))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.18945, 0.241493, 0.405315", \
          "0.219533, 0.272477, 0.435813", \
          "0.280504, 0.33295, 0.496718" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0210962, 0.0486028, 0.148178", \
          "0.0216222, 0.0482056, 0.148165", \
          "0.0216806, 0.0486562, 0.14816" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.340205, 0.412252, 0.630698", \
          "0.375399, 0.447199, 0.665621", \
          "0.473133, 0.544959, 0.763211" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0352468, 0.0708028, 0.204128", \
          "0.0350557, 0.0706046, 0.204082", \
          "0.0351911, 0.0707565, 0.204152" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.188095, 0.240069, 0.403581", \
          "0.217202, 0.269876, 0.433494", \
          "0.27603, 0.328168, 0.491519" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0202769, 0.0485375, 0.14814", \
          "0.0215084, 0.0485297, 0.148189", \
          "0.021412, 0.0483751, 0.148201" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.337901, 0.409686, 0.628016", \
          "0.372909, 0.444747, 0.662983", \
          "0.474184, 0.545971, 0.764288" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.035116, 0.0705483, 0.204095", \
          "0.0351575, 0.0707575, 0.204142", \
          "0.0351819, 0.0706372, 0.204135" \
          );
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.170951, 0.223906, 0.387435", \
          "0.167498, 0.220357, 0.383912", \
          "0.156529, 0.209035, 0.372338" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0215724, 0.0484503, 0.148187", \
          "0.0216391, 0.0485206, 0.148193", \
          "0.0248044, 0.0503942, 0.148635" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.267963, 0.339749, 0.558114", \
          "0.297051, 0.369183, 0.587597", \
          "0.465842, 0.53765, 0.756069" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0351029, 0.0705323, 0.204119", \
          "0.035265, 0.0708153, 0.204146", \
          "0.0352893, 0.0708206, 0.204134" \
          );
        }
      }
      timing () {
        related_pin : "CO";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.145506, 0.197703, 0.360953", \
          "0.138677, 0.191948, 0.355342", \
          "0.114096, 0.167274, 0.33033" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0210281, 0.0480502, 0.14807", \
          "0.0215165, 0.0481621, 0.148149", \
          "0.0257698, 0.0508896, 0.148838" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.155308, 0.225559, 0.444279", \
          "0.186489, 0.256907, 0.475863", \
          "0.330205, 0.400507, 0.619006" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0251477, 0.0644178, 0.202077", \
          "0.0253774, 0.0643611, 0.20207", \
          "0.0291899, 0.0660972, 0.202337" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0202746, 0.0204175, 0.0205118", \
          "0.0229837, 0.0231268, 0.0232213", \
          "0.0292392, 0.0293808, 0.029475" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00594675, 0.00605334, 0.00620745", \
          "0.00316254, 0.00326917, 0.00342327", \
          "-0.00487007, -0.00476426, -0.00461065" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0196487, 0.0197925, 0.0198867", \
          "0.0222798, 0.0224222, 0.0225164", \
          "0.0282848, 0.0284276, 0.0285222" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00545069, 0.00555716, 0.00571128", \
          "0.00265878, 0.00276527, 0.00291934", \
          "-0.00546632, -0.00536079, -0.00520735" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0154244, 0.0155678, 0.015662", \
          "0.0148181, 0.0149572, 0.0150527", \
          "0.0156803, 0.0157934, 0.0158999" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.000573995, -0.000467032, -0.000312622", \
          "-0.000809373, -0.000702635, -0.000548674", \
          "-0.00269314, -0.00259583, -0.00244962" \
          );
        }
      }
      internal_power () {
        related_pin : "CO";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0241371, 0.0242843, 0.0243771", \
          "0.0232148, 0.0233614, 0.023458", \
          "0.0234101, 0.0235151, 0.0236222" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00685852, 0.00703534, 0.00717816", \
          "0.00676215, 0.00693371, 0.00707575", \
          "0.00793434, 0.00804431, 0.00819036" \
          );
        }
      }
    }
  }
}
