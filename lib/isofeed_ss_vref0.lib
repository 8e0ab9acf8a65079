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
          "0.114691, 0.176663, 0.368825", \
          "0.0918472, 0.153118, 0.344833", \
          "0.010509, 0.0739958, 0.265343" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.123357, 0.211911, 0.48986", \
          "0.133291, 0.216505, 0.489627", \
          "0.169165, 0.244675, 0.505765" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.115357, 0.184115, 0.395125", \
          "0.148137, 0.215493, 0.426779", \
          "0.304443, 0.361267, 0.555091" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.221034, 0.362789, 0.796028", \
          "0.21995, 0.362081, 0.797652", \
          "0.285076, 0.399006, 0.803878" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.116218, 0.178245, 0.37045", \
          "0.0933213, 0.15461, 0.346403", \
          "0.0111024, 0.0747441, 0.266728" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.123396, 0.211891, 0.489833", \
          "0.133709, 0.216527, 0.489612", \
          "0.169455, 0.245333, 0.506489" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.115977, 0.184948, 0.396167", \
          "0.148625, 0.216136, 0.427679", \
          "0.305084, 0.361884, 0.555797" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.221157, 0.362949, 0.796161", \
          "0.220085, 0.362273, 0.797819", \
          "0.28534, 0.399224, 0.80401" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.0883682, 0.142885, 0.313117", \
          "0.0573423, 0.113436, 0.282812", \
          "-0.0654666, -0.00215746, 0.170036" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.111135, 0.192179, 0.446687", \
          "0.120776, 0.197786, 0.446716", \
          "0.177579, 0.238148, 0.466108" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.100771, 0.168125, 0.377691", \
          "0.136332, 0.201393, 0.410188", \
          "0.309618, 0.361175, 0.549181" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.220022, 0.362209, 0.795944", \
          "0.220393, 0.361422, 0.797506", \
          "0.296175, 0.406778, 0.804886" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.129217, 0.197522, 0.410308", \
          "0.166289, 0.234722, 0.447809", \
          "0.305698, 0.375565, 0.588253" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.145495, 0.241714, 0.543343", \
          "0.145514, 0.241728, 0.543365", \
          "0.181112, 0.257647, 0.543425" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0359868, 0.0551465, 0.116163", \
          "0.0749148, 0.0949125, 0.155136", \
          "0.160209, 0.208551, 0.301141" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0513168, 0.0760734, 0.176589", \
          "0.0647299, 0.0825658, 0.176745", \
          "0.149966, 0.170367, 0.227802" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.00407473, 0.00405345, 0.00401139", \
          "0.00409151, 0.00405381, 0.00402644", \
          "0.00544497, 0.00485574, 0.00424473" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00125438, 0.00277463, 0.00727044", \
          "0.00128607, 0.00268953, 0.00713699", \
          "0.00468165, 0.00516323, 0.00814416" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00407329, 0.00405236, 0.00401035", \
          "0.00408853, 0.00405319, 0.00402584", \
          "0.00569926, 0.00506228, 0.00429504" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000767027, 0.00230388, 0.00681643", \
          "0.000787653, 0.00220366, 0.0066718", \
          "0.00419334, 0.00467379, 0.00766247" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00341881, 0.00339815, 0.00336261", \
          "0.00365953, 0.003406, 0.00338067", \
          "0.0054332, 0.00451811, 0.00377322" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00101776, 0.00242762, 0.0068055", \
          "0.00129927, 0.00253036, 0.00678301", \
          "0.00558977, 0.00574925, 0.00833875" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0115271, 0.01155, 0.0115462", \
          "0.0114841, 0.0115145, 0.0115524", \
          "0.0115499, 0.0115483, 0.0115684" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000471822, 0.000474348, 0.00047862", \
          "0.000444554, 0.000456068, 0.000469882", \
          "0.000528638, 0.000508431, 0.000494411" \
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
          "0.00757498, 0.0103424, 0.0161739", \
          "0.00759857, 0.0103651, 0.0161974", \
          "0.00854724, 0.0112761, 0.0171012" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00239054, 0.00146968, 0.000897469", \
          "0.00241547, 0.00148251, 0.000900281", \
          "0.00241396, 0.00145723, 0.000886693" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00742156, 0.0101894, 0.0160202", \
          "0.00747445, 0.0102392, 0.0160707", \
          "0.0087808, 0.0115019, 0.0173193" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0024261, 0.00150499, 0.000933627", \
          "0.00246921, 0.00152924, 0.000941119", \
          "0.00248565, 0.00153872, 0.000951406" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00751616, 0.0102583, 0.0160306", \
          "0.00780217, 0.0105313, 0.0163", \
          "0.0108832, 0.0135385, 0.0192663" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00241108, 0.00149506, 0.00092625", \
          "0.00242932, 0.0014996, 0.000922106", \
          "0.00255751, 0.0015438, 0.000915721" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0034829, 0.00360309, 0.00361488", \
          "0.00339475, 0.00352156, 0.00356711", \
          "0.0033426, 0.00342722, 0.00350042" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00914892, 0.00925935, 0.00948077", \
          "0.00913771, 0.0092329, 0.00944256", \
          "0.00917729, 0.00925041, 0.00942592" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        rise_power (energy_3x3) {
          values ( \
          "0.00662959, 0.00886102, 0.01341", \
          "0.00703844, 0.00924553, 0.013802", \
          "0.0103908, 0.0126055, 0.0171553" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00229426, 0.0014027, 0.000870274", \
          "0.00230762, 0.00141075, 0.000874092", \
          "0.00241396, 0.00145723, 0.000886693" \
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
          "0.00231579, 0.00155243, 0.000900001", \
          "0.00233772, 0.00156389, 0.000901949", \
          "0.00233298, 0.00154166, 0.000882509" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0121464, 0.0138716, 0.018483", \
          "0.0121689, 0.0138948, 0.0185067", \
          "0.0131112, 0.014836, 0.0194467" \
          );
        }
      }
      internal_power () {
        related_pin : "BN";
        rise_power (energy_3x3) {
          values ( \
          "0.00234831, 0.00159008, 0.000945888", \
          "0.00238644, 0.00161303, 0.000953702", \
          "0.00241734, 0.00162371, 0.000958943" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0119922, 0.0137187, 0.0183301", \
          "0.0120453, 0.0137705, 0.018382", \
          "0.0133432, 0.0150679, 0.0196782" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (energy_3x3) {
          values ( \
          "0.00233713, 0.00157928, 0.000934504", \
          "0.00235034, 0.00158146, 0.00092738", \
          "0.00244221, 0.00162845, 0.000927701" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0120619, 0.013771, 0.0183353", \
          "0.0123469, 0.0140548, 0.0186185", \
          "0.0154185, 0.0171232, 0.0216835" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0115155, 0.0116602, 0.0118062", \
          "0.0115029, 0.011634, 0.0117695", \
          "0.0115405, 0.0116563, 0.0117743" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00587375, 0.00602608, 0.00602847", \
          "0.00577024, 0.00591619, 0.00592493", \
          "0.00564888, 0.00578246, 0.00582359" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        rise_power (energy_3x3) {
          values ( \
          "0.00224458, 0.00148742, 0.000859186", \
          "0.00225551, 0.00149382, 0.000864601", \
          "0.00233298, 0.00154166, 0.000882509" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0108702, 0.0125789, 0.0172433", \
          "0.0112743, 0.0129834, 0.0176476", \
          "0.0146902, 0.0163849, 0.0210507" \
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
          "0.0123464, 0.0124762, 0.0126636", \
          "0.0122782, 0.0122898, 0.0124694", \
          "0.0121202, 0.0121058, 0.0122609" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00505506, 0.00519848, 0.00532469", \
          "0.00485295, 0.00499273, 0.00510131", \
          "0.00463506, 0.0047449, 0.00489878" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0115422, 0.0116682, 0.0118325", \
          "0.0114271, 0.0115483, 0.0117102", \
          "0.0114196, 0.011507, 0.0116541" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00539751, 0.00554624, 0.00572871", \
          "0.00526663, 0.00541031, 0.00559046", \
          "0.00501086, 0.00511804, 0.00527669" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0109209, 0.0110439, 0.0112063", \
          "0.0107851, 0.0109003, 0.0110586", \
          "0.0106456, 0.0107162, 0.0108513" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00628008, 0.00642972, 0.00661533", \
          "0.00615585, 0.00629455, 0.00647099", \
          "0.00597192, 0.0060625, 0.00620999" \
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
          "0.00505084, 0.00519572, 0.0053803", \
          "0.00484972, 0.00499043, 0.0051694", \
          "0.00463338, 0.00474357, 0.00489802" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0123398, 0.0124719, 0.0126614", \
          "0.0121611, 0.0122865, 0.0124676", \
          "0.0120087, 0.0121039, 0.0122596" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00563195, 0.00577217, 0.00594076", \
          "0.00549691, 0.0054068, 0.00558887", \
          "0.00535185, 0.00545098, 0.00558977" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0116344, 0.011767, 0.0119543", \
          "0.0115038, 0.0116282, 0.0118056", \
          "0.0114174, 0.0115052, 0.011653" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00605189, 0.00619664, 0.00637209", \
          "0.00594243, 0.00608006, 0.00624801", \
          "0.00573382, 0.00582977, 0.00597152" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.010807, 0.0109369, 0.0112054", \
          "0.0106798, 0.0108032, 0.0110578", \
          "0.010518, 0.0106004, 0.0108508" \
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
          "0.01657, 0.0166484, 0.0167332", \
          "0.0164394, 0.0165165, 0.0166002", \
          "0.0161369, 0.0162129, 0.0162953" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0160547, 0.0161666, 0.016289", \
          "0.0159287, 0.0160391, 0.0161602", \
          "0.015597, 0.0157008, 0.0158175" \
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
          "0.0165363, 0.0166184, 0.0167091", \
          "0.016406, 0.0164865, 0.016577", \
          "0.0161038, 0.0161831, 0.0162776" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.015934, 0.0160455, 0.016167", \
          "0.0158081, 0.015918, 0.0160374", \
          "0.0154764, 0.0155799, 0.0156895" \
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
          "0.0160551, 0.0161668, 0.0162879", \
          "0.0159289, 0.0160392, 0.016159", \
          "0.0155969, 0.0157005, 0.0158157" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0165708, 0.0166497, 0.0167349", \
          "0.0164401, 0.0165176, 0.0166018", \
          "0.0161373, 0.0162136, 0.0162964" \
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
          "0.0159343, 0.0160457, 0.0161647", \
          "0.0158083, 0.015918, 0.0160348", \
          "0.0154763, 0.0155796, 0.0156853" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0165372, 0.0166197, 0.0167121", \
          "0.0164067, 0.0164876, 0.0165799", \
          "0.0161042, 0.0161838, 0.016281" \
          );
        }
      }
    }
  }
}
