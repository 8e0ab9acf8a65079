library (isofeed_ss_vref0) {
  comment : "written by python3 -m isofeed.views.liberty from the project's ngspice runs on extracted netlists";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_1p08V_125C;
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
    cell_leakage_power : 1.555e+07;
    leakage_power () {
      value : 660.213;
      when : "!A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 397.912;
      when : "!A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 844.341;
      when : "!A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 397.912;
      when : "!A&!B&CI&CLK";
    }
    leakage_power () {
      value : 964.483;
      when : "!A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 397.912;
      when : "!A&B&!CI&CLK";
    }
    leakage_power () {
      value : 6.07721e+07;
      when : "!A&B&CI&!CLK";
    }
    leakage_power () {
      value : 397.912;
      when : "!A&B&CI&CLK";
    }
    leakage_power () {
      value : 964.483;
      when : "A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 397.912;
      when : "A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 6.07721e+07;
      when : "A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 397.912;
      when : "A&!B&CI&CLK";
    }
    leakage_power () {
      value : 6.32362e+07;
      when : "A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 397.912;
      when : "A&B&!CI&CLK";
    }
    leakage_power () {
      value : 6.40122e+07;
      when : "A&B&CI&!CLK";
    }
    leakage_power () {
      value : 397.912;
      when : "A&B&CI&CLK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00524996;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00534988;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00295843;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00296064;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00486395;
    }
    pin (VREF) {
      direction : input;
    }
    pin (CON) {
      direction : output;
      function : "(!CLK&!((A&B)|(A&CI)|(B&CI)))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.131099, 0.205061, 0.434802", \
          "0.108371, 0.18148, 0.410754", \
          "0.0314042, 0.104896, 0.334374" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0939668, 0.16247, 0.377735", \
          "0.0976503, 0.162337, 0.377525", \
          "0.117992, 0.17784, 0.385683" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.11344, 0.1808, 0.388307", \
          "0.146317, 0.212169, 0.419352", \
          "0.301897, 0.357916, 0.547189" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.1677, 0.29092, 0.660928", \
          "0.166615, 0.290131, 0.660632", \
          "0.22104, 0.317458, 0.661009" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.13263, 0.206646, 0.436429", \
          "0.10985, 0.182976, 0.412328", \
          "0.0320309, 0.105728, 0.335917" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0939982, 0.162444, 0.3777", \
          "0.0975851, 0.162318, 0.377504", \
          "0.118266, 0.178451, 0.386151" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.11407, 0.18161, 0.389347", \
          "0.14679, 0.212822, 0.420266", \
          "0.302532, 0.358523, 0.547892" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.167775, 0.290987, 0.661066", \
          "0.166663, 0.290214, 0.660762", \
          "0.221205, 0.317586, 0.6611" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.0895305, 0.14493, 0.317832", \
          "0.0586495, 0.11545, 0.287501", \
          "-0.063667, 0.000259251, 0.174869" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0937561, 0.162281, 0.377388", \
          "0.101919, 0.166373, 0.377412", \
          "0.147539, 0.198187, 0.391523" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0989414, 0.164825, 0.370809", \
          "0.134492, 0.198028, 0.402753", \
          "0.307151, 0.357827, 0.541302" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.166796, 0.290332, 0.660725", \
          "0.166068, 0.28949, 0.660393", \
          "0.228408, 0.321877, 0.660999" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.16148, 0.252001, 0.534462", \
          "0.198545, 0.289198, 0.571952", \
          "0.339728, 0.430032, 0.712373" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0981, 0.166643, 0.382071", \
          "0.0981021, 0.166648, 0.38206", \
          "0.101741, 0.166649, 0.382055" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.027177, 0.0397748, 0.0799296", \
          "0.0628357, 0.0791264, 0.11887", \
          "0.129428, 0.172056, 0.252353" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.022275, 0.0387988, 0.0913927", \
          "0.0373646, 0.0473639, 0.0920508", \
          "0.0979996, 0.11617, 0.152084" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.0113004, 0.0113484, 0.011378", \
          "0.0139909, 0.0140226, 0.0140693", \
          "0.0257384, 0.025386, 0.0249035" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00113801, 0.00257337, 0.00685691", \
          "0.00117565, 0.0024878, 0.00668635", \
          "0.00452748, 0.00496016, 0.00766472" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0118349, 0.0118857, 0.0119171", \
          "0.0145162, 0.0145523, 0.0146043", \
          "0.0262558, 0.0259062, 0.0254299" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000651207, 0.00210123, 0.0064028", \
          "0.000676338, 0.0020025, 0.00622201", \
          "0.00403878, 0.00447013, 0.00718287" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0093956, 0.00940909, 0.00941517", \
          "0.01163, 0.0116234, 0.0116213", \
          "0.0205365, 0.020301, 0.0200257" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000906686, 0.00222728, 0.00638812", \
          "0.00118769, 0.00232613, 0.00633188", \
          "0.00544048, 0.00554645, 0.00786076" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.01153, 0.0115542, 0.0115549", \
          "0.0114864, 0.0115179, 0.0115587", \
          "0.0115515, 0.0115504, 0.0115723" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000470092, 0.000474413, 0.000477813", \
          "0.000442964, 0.000456235, 0.000469015", \
          "0.000528093, 0.000507824, 0.000493968" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_even) {
    area : 27.2160;
    cell_leakage_power : 6.62211e+06;
    leakage_power () {
      value : 197235;
      when : "!A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 298.849;
      when : "!A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 2.62488e+07;
      when : "!A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 298.849;
      when : "!A&!B&CI&CLK";
    }
    leakage_power () {
      value : 2.62493e+07;
      when : "!A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 298.849;
      when : "!A&B&!CI&CLK";
    }
    leakage_power () {
      value : 281867;
      when : "!A&B&CI&!CLK";
    }
    leakage_power () {
      value : 298.849;
      when : "!A&B&CI&CLK";
    }
    leakage_power () {
      value : 2.62493e+07;
      when : "A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 298.849;
      when : "A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 281869;
      when : "A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 298.849;
      when : "A&!B&CI&CLK";
    }
    leakage_power () {
      value : 554033;
      when : "A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 298.849;
      when : "A&B&!CI&CLK";
    }
    leakage_power () {
      value : 2.58888e+07;
      when : "A&B&CI&!CLK";
    }
    leakage_power () {
      value : 298.849;
      when : "A&B&CI&CLK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00302553;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0031529;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00590152;
    }
    pin (MAJN) {
      direction : input;
      capacitance : 0.00119803;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00219806;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00443217;
    }
    pin (VREF) {
      direction : input;
    }
    pin (S) {
      direction : output;
      function : "(CLK|(A&B&CI)|(MAJN&(A|B|CI)))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.290752, 0.395907, 0.619194", \
          "0.323612, 0.428783, 0.652065", \
          "0.445254, 0.550092, 0.773378" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0928444, 0.17593, 0.433038", \
          "0.0929024, 0.175939, 0.433064", \
          "0.0932752, 0.176404, 0.433189" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.296387, 0.391926, 0.588994", \
          "0.271391, 0.366856, 0.563905", \
          "0.280594, 0.377492, 0.574345" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0832267, 0.155461, 0.372218", \
          "0.0832702, 0.155549, 0.372202", \
          "0.0873724, 0.157827, 0.372445" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.284321, 0.389491, 0.612767", \
          "0.316412, 0.421553, 0.644831", \
          "0.456017, 0.560752, 0.783969" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0929535, 0.175952, 0.433045", \
          "0.0928602, 0.17592, 0.433057", \
          "0.093207, 0.176421, 0.433207" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.307272, 0.403332, 0.601136", \
          "0.282781, 0.378864, 0.57672", \
          "0.276601, 0.373868, 0.57167" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0838893, 0.156343, 0.373376", \
          "0.0841449, 0.15658, 0.373495", \
          "0.0879584, 0.158404, 0.373997" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.277861, 0.38307, 0.606365", \
          "0.296732, 0.401796, 0.625063", \
          "0.416855, 0.521495, 0.744568" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.092857, 0.175908, 0.433053", \
          "0.0928605, 0.175975, 0.433072", \
          "0.0951117, 0.177448, 0.433498" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.340626, 0.436571, 0.634331", \
          "0.330821, 0.426493, 0.623892", \
          "0.346185, 0.444307, 0.642296" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0837695, 0.156069, 0.373049", \
          "0.0834354, 0.155825, 0.372711", \
          "0.0900065, 0.159487, 0.373623" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.0671277, 0.108316, 0.21873", \
          "0.105297, 0.147029, 0.257914", \
          "0.19535, 0.247476, 0.359725" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0266788, 0.0733878, 0.227109", \
          "0.0276858, 0.0737224, 0.227312", \
          "0.0446626, 0.0835388, 0.228452" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.348347, 0.444157, 0.642057", \
          "0.38676, 0.482537, 0.680428", \
          "0.53459, 0.630294, 0.827958" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0835386, 0.155828, 0.372731", \
          "0.0835686, 0.155808, 0.372717", \
          "0.0834966, 0.155846, 0.372748" \
          );
        }
      }
      timing () {
        related_pin : "MAJN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.177304, 0.257982, 0.429126", \
          "0.201329, 0.281867, 0.453157", \
          "0.314266, 0.398245, 0.570061" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0683418, 0.12968, 0.334714", \
          "0.0686519, 0.130032, 0.334879", \
          "0.0811519, 0.135195, 0.335785" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.270635, 0.365054, 0.561293", \
          "0.265344, 0.359705, 0.555906", \
          "0.280594, 0.377492, 0.574345" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0814881, 0.153754, 0.371449", \
          "0.0814901, 0.153811, 0.371461", \
          "0.0873724, 0.157827, 0.372445" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.00766163, 0.0104587, 0.0163531", \
          "0.00771328, 0.0105094, 0.0164047", \
          "0.0087667, 0.0115251, 0.0174131" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00899571, 0.00909011, 0.00925633", \
          "0.0101043, 0.0101822, 0.0103362", \
          "0.016432, 0.0164776, 0.0166229" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00750639, 0.0103039, 0.0161976", \
          "0.00758713, 0.0103816, 0.016276", \
          "0.00900329, 0.011754, 0.0176342" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00946113, 0.00956754, 0.00975698", \
          "0.0105944, 0.0106778, 0.01085", \
          "0.0162628, 0.0163141, 0.0164733" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00767934, 0.0104798, 0.0163758", \
          "0.00801274, 0.0108001, 0.0166925", \
          "0.0112988, 0.0140121, 0.0198635" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0100521, 0.0101631, 0.0103596", \
          "0.0115481, 0.0116365, 0.0118083", \
          "0.0185428, 0.0185753, 0.0186974" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00350652, 0.00363832, 0.00368123", \
          "0.00344792, 0.00358649, 0.00366329", \
          "0.00349162, 0.00359094, 0.00369577" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00914902, 0.00925948, 0.00948097", \
          "0.00913785, 0.00923307, 0.00944279", \
          "0.00917755, 0.0092507, 0.00942627" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        rise_power (energy_3x3) {
          values ( \
          "0.00668427, 0.00893844, 0.0135356", \
          "0.00711868, 0.00934846, 0.0139532", \
          "0.0105734, 0.0128118, 0.0174099" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00784763, 0.00795098, 0.00813383", \
          "0.0094593, 0.00955222, 0.00972787", \
          "0.016432, 0.0164776, 0.0166229" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_odd) {
    area : 27.2160;
    cell_leakage_power : 6.62242e+06;
    leakage_power () {
      value : 197287;
      when : "!AN&!BN&!CIN&!CLK";
    }
    leakage_power () {
      value : 704.775;
      when : "!AN&!BN&!CIN&CLK";
    }
    leakage_power () {
      value : 2.62493e+07;
      when : "!AN&!BN&CIN&!CLK";
    }
    leakage_power () {
      value : 704.775;
      when : "!AN&!BN&CIN&CLK";
    }
    leakage_power () {
      value : 2.62497e+07;
      when : "!AN&BN&!CIN&!CLK";
    }
    leakage_power () {
      value : 704.775;
      when : "!AN&BN&!CIN&CLK";
    }
    leakage_power () {
      value : 281919;
      when : "!AN&BN&CIN&!CLK";
    }
    leakage_power () {
      value : 704.775;
      when : "!AN&BN&CIN&CLK";
    }
    leakage_power () {
      value : 2.62497e+07;
      when : "AN&!BN&!CIN&!CLK";
    }
    leakage_power () {
      value : 704.775;
      when : "AN&!BN&!CIN&CLK";
    }
    leakage_power () {
      value : 281920;
      when : "AN&!BN&CIN&!CLK";
    }
    leakage_power () {
      value : 704.775;
      when : "AN&!BN&CIN&CLK";
    }
    leakage_power () {
      value : 554085;
      when : "AN&BN&!CIN&!CLK";
    }
    leakage_power () {
      value : 704.776;
      when : "AN&BN&!CIN&CLK";
    }
    leakage_power () {
      value : 2.58892e+07;
      when : "AN&BN&CIN&!CLK";
    }
    leakage_power () {
      value : 704.775;
      when : "AN&BN&CIN&CLK";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00302513;
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00315242;
    }
    pin (CIN) {
      direction : input;
      capacitance : 0.00589982;
    }
    pin (MAJN) {
      direction : input;
      capacitance : 0.00119803;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00219806;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00443212;
    }
    pin (VREF) {
      direction : input;
    }
    pin (S) {
      direction : output;
      function : "(!CLK&!((AN&BN&CIN)|(MAJN&(AN|BN|CIN))))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.364211, 0.408507, 0.520356", \
          "0.339236, 0.383508, 0.495349", \
          "0.349535, 0.394088, 0.505947" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0377989, 0.078292, 0.230353", \
          "0.0377502, 0.0784561, 0.23037", \
          "0.0384362, 0.0787092, 0.230405" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.381618, 0.44448, 0.619958", \
          "0.414429, 0.477348, 0.652843", \
          "0.53604, 0.598947, 0.774432" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0453975, 0.110241, 0.341891", \
          "0.0453377, 0.110346, 0.341846", \
          "0.0453203, 0.110278, 0.341876" \
          );
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.375354, 0.419752, 0.531602", \
          "0.350945, 0.395347, 0.507216", \
          "0.3457, 0.390341, 0.502228" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0382553, 0.078362, 0.230341", \
          "0.0380375, 0.0784074, 0.230391", \
          "0.0389228, 0.078919, 0.230457" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.375148, 0.438064, 0.613541", \
          "0.40725, 0.470139, 0.645625", \
          "0.546763, 0.609662, 0.78514" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0452964, 0.110383, 0.341865", \
          "0.0452541, 0.110173, 0.341889", \
          "0.0452709, 0.110225, 0.341885" \
          );
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.408577, 0.452976, 0.564848", \
          "0.398767, 0.44306, 0.554906", \
          "0.415964, 0.460727, 0.572629" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0383501, 0.0786023, 0.230393", \
          "0.037801, 0.0785247, 0.230383", \
          "0.0391694, 0.0790605, 0.230486" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.368693, 0.431599, 0.607103", \
          "0.387552, 0.450434, 0.625917", \
          "0.507835, 0.570724, 0.746172" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0453151, 0.110304, 0.341879", \
          "0.0453056, 0.110186, 0.341876", \
          "0.045523, 0.110273, 0.341879" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.416386, 0.46074, 0.572611", \
          "0.454773, 0.499141, 0.611016", \
          "0.602622, 0.64697, 0.758831" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0382973, 0.0783828, 0.230338", \
          "0.0383299, 0.0785445, 0.230377", \
          "0.038243, 0.0783211, 0.230325" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.118761, 0.177437, 0.351861", \
          "0.157135, 0.215777, 0.390294", \
          "0.255109, 0.31403, 0.488886" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0314751, 0.104136, 0.33965", \
          "0.0316231, 0.104184, 0.339648", \
          "0.0329735, 0.10457, 0.339675" \
          );
        }
      }
      timing () {
        related_pin : "MAJN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.337698, 0.381829, 0.493691", \
          "0.332438, 0.376565, 0.488392", \
          "0.349535, 0.394088, 0.505947" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.037882, 0.0782354, 0.230307", \
          "0.0377579, 0.0780525, 0.230265", \
          "0.0384362, 0.0787092, 0.230405" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.252729, 0.313261, 0.488569", \
          "0.276722, 0.337286, 0.512598", \
          "0.393216, 0.453827, 0.629119" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.038181, 0.107044, 0.340708", \
          "0.0384408, 0.10712, 0.340687", \
          "0.0395872, 0.107404, 0.340758" \
          );
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_3x3) {
          values ( \
          "0.0113657, 0.0114986, 0.0116266", \
          "0.0124728, 0.0125942, 0.0127125", \
          "0.018799, 0.0189122, 0.0190372" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0122587, 0.0140016, 0.0186625", \
          "0.0123092, 0.0140529, 0.0187142", \
          "0.0133563, 0.0150989, 0.019759" \
          );
        }
      }
      internal_power () {
        related_pin : "BN";
        rise_power (energy_3x3) {
          values ( \
          "0.0118332, 0.0119783, 0.0121295", \
          "0.0129639, 0.0130943, 0.0132322", \
          "0.0186307, 0.0187491, 0.0188874" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0121026, 0.0138469, 0.0185078", \
          "0.0121836, 0.0139265, 0.0185875", \
          "0.0135913, 0.0153337, 0.0199935" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (energy_3x3) {
          values ( \
          "0.0124255, 0.0125714, 0.01272", \
          "0.0139199, 0.0140483, 0.0141806", \
          "0.0209035, 0.0210105, 0.0211207" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0122755, 0.0140194, 0.0186809", \
          "0.0126078, 0.0143506, 0.0190114", \
          "0.0158846, 0.0176241, 0.0222817" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0115158, 0.0116605, 0.0118066", \
          "0.0115033, 0.0116344, 0.01177", \
          "0.0115412, 0.011657, 0.0117751" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00591193, 0.00608081, 0.00613236", \
          "0.00583803, 0.00600052, 0.00605846", \
          "0.00581477, 0.00596496, 0.00605539" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        rise_power (energy_3x3) {
          values ( \
          "0.0102257, 0.0103539, 0.0104889", \
          "0.0118365, 0.01196, 0.0120912", \
          "0.018799, 0.0189122, 0.0190372" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0109461, 0.0126719, 0.0173858", \
          "0.0113758, 0.013102, 0.0178156", \
          "0.014895, 0.0166068, 0.021322" \
          );
        }
      }
    }
  }
  cell (mirror_adder) {
    area : 34.4736;
    cell_leakage_power : 1964.7;
    leakage_power () {
      value : 1439.31;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 1849.93;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 1976.4;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 1813.4;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 2166.25;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 1961.55;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 2122.5;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 2388.25;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0122311;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0115999;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.0100954;
    }
    pin (S) {
      direction : output;
      function : "(A^B^CI)";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.345527, 0.383811, 0.480078", \
          "0.372239, 0.410435, 0.506705", \
          "0.472142, 0.50797, 0.604232" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.044088, 0.0792778, 0.205373", \
          "0.0377995, 0.0793042, 0.205388", \
          "0.0379165, 0.0791252, 0.205371" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.310475, 0.347884, 0.437365", \
          "0.34251, 0.379966, 0.467643", \
          "0.452748, 0.489963, 0.577433" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0385102, 0.0712826, 0.174891", \
          "0.0386741, 0.0715081, 0.174904", \
          "0.0388069, 0.0715847, 0.171788" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.328847, 0.364412, 0.460025", \
          "0.360695, 0.396198, 0.49183", \
          "0.464568, 0.501893, 0.598234" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.039013, 0.076745, 0.205929", \
          "0.0386447, 0.0766105, 0.205907", \
          "0.0423664, 0.0787153, 0.20535" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.303169, 0.341399, 0.429649", \
          "0.336647, 0.374907, 0.463207", \
          "0.442478, 0.480367, 0.568634" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0391547, 0.0726669, 0.173026", \
          "0.0396347, 0.0725532, 0.173138", \
          "0.0399305, 0.0728276, 0.173132" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.324805, 0.360212, 0.45582", \
          "0.352445, 0.387842, 0.483443", \
          "0.463351, 0.498459, 0.594055" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0389795, 0.0766742, 0.205915", \
          "0.0391467, 0.0766403, 0.20591", \
          "0.0396175, 0.0768326, 0.205966" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.295937, 0.334138, 0.422411", \
          "0.326223, 0.364382, 0.452669", \
          "0.438771, 0.476168, 0.564351" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.039757, 0.0726938, 0.173125", \
          "0.0397424, 0.0726096, 0.173169", \
          "0.0396512, 0.072857, 0.173208" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.0123468, 0.0124766, 0.0126641", \
          "0.0122787, 0.0122903, 0.01247", \
          "0.0121211, 0.0121066, 0.0122618" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00505537, 0.00519882, 0.00532514", \
          "0.00485334, 0.00499316, 0.00510185", \
          "0.00463579, 0.00474566, 0.00489962" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0115425, 0.0116686, 0.011833", \
          "0.0114276, 0.0115488, 0.0117109", \
          "0.0114204, 0.0115077, 0.011655" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00539781, 0.00554657, 0.00572913", \
          "0.00526702, 0.00541073, 0.00559096", \
          "0.00501158, 0.00511879, 0.00527752" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0109213, 0.0110443, 0.0112067", \
          "0.0107855, 0.0109008, 0.0110592", \
          "0.0106464, 0.010717, 0.0108523" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00628039, 0.00643007, 0.00661576", \
          "0.00615626, 0.00629499, 0.00647152", \
          "0.00597269, 0.0060633, 0.00621088" \
          );
        }
      }
    }
    pin (CO) {
      direction : output;
      function : "((A&B)|(A&CI)|(B&CI))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.18411, 0.229294, 0.335962", \
          "0.216189, 0.261389, 0.367995", \
          "0.326369, 0.372883, 0.479657" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0425185, 0.0829867, 0.213703", \
          "0.0426201, 0.0831658, 0.213738", \
          "0.0456554, 0.0850441, 0.214073" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.231158, 0.281879, 0.386918", \
          "0.25773, 0.308413, 0.413407", \
          "0.355453, 0.406555, 0.511639" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0496947, 0.0880196, 0.190263", \
          "0.049671, 0.0880007, 0.190218", \
          "0.0518605, 0.0889974, 0.19055" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.168309, 0.213633, 0.319703", \
          "0.199384, 0.245163, 0.352539", \
          "0.317693, 0.364533, 0.470551" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0429718, 0.0834471, 0.21323", \
          "0.0427041, 0.0846541, 0.214596", \
          "0.0472377, 0.0857139, 0.213349" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.213171, 0.263918, 0.369125", \
          "0.240721, 0.291407, 0.396545", \
          "0.354629, 0.405598, 0.510735" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.049837, 0.088165, 0.190409", \
          "0.0497903, 0.0881085, 0.190324", \
          "0.0518677, 0.089071, 0.190534" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.161988, 0.20715, 0.313703", \
          "0.193091, 0.238239, 0.344751", \
          "0.310531, 0.357774, 0.464467" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0423751, 0.0830913, 0.213672", \
          "0.0427349, 0.083049, 0.213697", \
          "0.0481233, 0.0864916, 0.213976" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.197046, 0.246332, 0.353794", \
          "0.225022, 0.274231, 0.381511", \
          "0.33947, 0.389407, 0.496583" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0476239, 0.0857225, 0.193784", \
          "0.0476205, 0.0857695, 0.193771", \
          "0.0515735, 0.0878257, 0.194385" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.00505103, 0.00519595, 0.00538063", \
          "0.00485, 0.00499075, 0.00516981", \
          "0.00463399, 0.00474422, 0.00489877" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.01234, 0.0124722, 0.0126618", \
          "0.0121614, 0.0122869, 0.0124681", \
          "0.0120094, 0.0121047, 0.0122605" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00563215, 0.00577241, 0.00594113", \
          "0.00549722, 0.0054071, 0.00558927", \
          "0.00535255, 0.00545174, 0.00559064" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0116346, 0.0117673, 0.0119547", \
          "0.0115041, 0.0116286, 0.011806", \
          "0.011418, 0.0115059, 0.0116538" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00605208, 0.00619688, 0.00637244", \
          "0.00594273, 0.00608041, 0.00624848", \
          "0.00573452, 0.00583052, 0.00597238" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0108072, 0.0109372, 0.0112057", \
          "0.0106801, 0.0108036, 0.0110582", \
          "0.0105186, 0.0106011, 0.0108516" \
          );
        }
      }
    }
  }
  cell (ms_reg2) {
    area : 58.0608;
    cell_leakage_power : 2558.75;
    leakage_power () {
      value : 2409.11;
      when : "!CK&!D0&!D1";
    }
    leakage_power () {
      value : 2595.2;
      when : "!CK&!D0&D1";
    }
    leakage_power () {
      value : 2610.17;
      when : "CK&D0&!D1";
    }
    leakage_power () {
      value : 2620.54;
      when : "CK&D0&D1";
    }
    ff (IQ0, IQN0) {
      clocked_on : "CK";
      next_state : "D0";
    }
    ff (IQ1, IQN1) {
      clocked_on : "CK";
      next_state : "D1";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.00321243;
    }
    pin (D0) {
      direction : input;
      capacitance : 0.0055287;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "-0.102865, 0.0292969", \
          "-0.268099, -0.128385" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.0110677, 0.143229", \
          "-0.094401, 0.0547526" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "0.119141, 0.0338542", \
          "0.286979, 0.18125" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "-0.00130208, -0.0976562", \
          "0.113281, -0.0151042" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      capacitance : 0.00543264;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "-0.102865, 0.0292969", \
          "-0.268099, -0.128385" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.0110677, 0.143229", \
          "-0.094401, 0.0547526" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "0.119141, 0.0338542", \
          "0.286979, 0.18125" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "-0.00130208, -0.0976562", \
          "0.113281, -0.0151042" \
          );
        }
      }
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      max_capacitance : 0.03;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
          "0.401778, 0.43826, 0.537125", \
          "0.438501, 0.474981, 0.573847", \
          "0.571192, 0.607608, 0.706506" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0702366, 0.106003, 0.234512", \
          "0.0702283, 0.106001, 0.234511", \
          "0.0701579, 0.105937, 0.234465" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.324626, 0.364411, 0.459805", \
          "0.361765, 0.401544, 0.496933", \
          "0.496174, 0.535969, 0.63142" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0798847, 0.110294, 0.211157", \
          "0.0798957, 0.110275, 0.211156", \
          "0.0799606, 0.110632, 0.211327" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "0.0165706, 0.0166492, 0.0167341", \
          "0.0164402, 0.0165174, 0.0166014", \
          "0.0161385, 0.0162147, 0.0162974" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0160583, 0.0161707, 0.0162946", \
          "0.0159335, 0.0160444, 0.0161672", \
          "0.0156058, 0.0157103, 0.0158299" \
          );
        }
      }
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      max_capacitance : 0.03;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
          "0.401236, 0.437767, 0.536673", \
          "0.437957, 0.474489, 0.573395", \
          "0.570648, 0.607119, 0.706051" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0702656, 0.105713, 0.234217", \
          "0.0702582, 0.105712, 0.234216", \
          "0.0700746, 0.105649, 0.234165" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.323673, 0.363494, 0.458897", \
          "0.360815, 0.400631, 0.49603", \
          "0.495244, 0.53508, 0.630537" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0799148, 0.110126, 0.210907", \
          "0.0799368, 0.110113, 0.21091", \
          "0.0801024, 0.110377, 0.211037" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "0.0165369, 0.016619, 0.0167073", \
          "0.0164067, 0.0164872, 0.0165746", \
          "0.016105, 0.0161844, 0.0162704" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0159377, 0.0160497, 0.016175", \
          "0.015813, 0.0159235, 0.0160476", \
          "0.0154857, 0.01559, 0.0157106" \
          );
        }
      }
    }
    pin (QN0) {
      direction : output;
      function : "IQN0";
      max_capacitance : 0.03;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
          "0.377089, 0.468733, 0.719445", \
          "0.414225, 0.505869, 0.756575", \
          "0.548796, 0.640369, 0.891082" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0349921, 0.0772338, 0.219149", \
          "0.0349928, 0.0771802, 0.21915", \
          "0.0349702, 0.0773204, 0.219036" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.450214, 0.539095, 0.801274", \
          "0.486938, 0.575816, 0.837997", \
          "0.61963, 0.708492, 0.970663" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0305304, 0.0694783, 0.198044", \
          "0.0305382, 0.0694852, 0.198042", \
          "0.0306173, 0.0696825, 0.197993" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "0.0160593, 0.0161721, 0.0162967", \
          "0.0159342, 0.0160456, 0.0161691", \
          "0.0156063, 0.0157112, 0.0158314" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0165716, 0.0166506, 0.0167363", \
          "0.016441, 0.0165187, 0.0166034", \
          "0.016139, 0.0162155, 0.016299" \
          );
        }
      }
    }
    pin (QN1) {
      direction : output;
      function : "IQN1";
      max_capacitance : 0.03;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
          "0.374878, 0.46681, 0.717582", \
          "0.41201, 0.503949, 0.754716", \
          "0.546491, 0.638455, 0.889237" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0338172, 0.0763329, 0.218039", \
          "0.0337388, 0.0763146, 0.218051", \
          "0.0340337, 0.0762136, 0.218034" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.448387, 0.537585, 0.799857", \
          "0.485109, 0.574306, 0.83658", \
          "0.617843, 0.70697, 0.969246" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0291916, 0.0685252, 0.19721", \
          "0.0292127, 0.0685249, 0.197209", \
          "0.029799, 0.0687341, 0.197151" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "0.0159386, 0.016051, 0.016177", \
          "0.0158137, 0.0159247, 0.0160495", \
          "0.0154862, 0.0155908, 0.0157122" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0165378, 0.0166204, 0.0167095", \
          "0.0164074, 0.0164885, 0.0165766", \
          "0.0161055, 0.0161852, 0.016272" \
          );
        }
      }
    }
  }
}
