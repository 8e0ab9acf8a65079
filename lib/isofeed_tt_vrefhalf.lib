library (isofeed_tt_vrefhalf) {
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
      capacitance : 0.00549844;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.0030668;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00247289;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.0047278;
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
          "0.139375, 0.231523, 0.519936", \
          "0.12241, 0.212033, 0.498868", \
          "0.0827481, 0.164741, 0.441675" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0769517, 0.13394, 0.312751", \
          "0.0878921, 0.140623, 0.313444", \
          "0.132789, 0.17596, 0.334405" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.200447, 0.319451, 0.690747", \
          "0.234461, 0.350624, 0.720263", \
          "0.403964, 0.503632, 0.851128" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.11492, 0.192713, 0.434824", \
          "0.121089, 0.193544, 0.434397", \
          "0.215389, 0.262534, 0.460869" \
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
          "0.140219, 0.232532, 0.520919", \
          "0.123313, 0.212948, 0.499849", \
          "0.0832955, 0.165516, 0.442698" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0769947, 0.133928, 0.312735", \
          "0.0882969, 0.140908, 0.313376", \
          "0.132865, 0.176142, 0.33507" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.200329, 0.31941, 0.690761", \
          "0.234716, 0.350865, 0.720514", \
          "0.404512, 0.50415, 0.851596" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.114968, 0.192747, 0.434825", \
          "0.121287, 0.193616, 0.434412", \
          "0.215618, 0.262747, 0.460998" \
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
          "0.120157, 0.20578, 0.474192", \
          "0.0966806, 0.178891, 0.446054", \
          "0.0287383, 0.0988319, 0.353307" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0702772, 0.122858, 0.288698", \
          "0.080957, 0.129441, 0.290782", \
          "0.152737, 0.188414, 0.319017" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.191654, 0.310043, 0.680674", \
          "0.230578, 0.345459, 0.713453", \
          "0.417139, 0.515616, 0.859101" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.114347, 0.192364, 0.4347", \
          "0.122792, 0.193979, 0.434275", \
          "0.226912, 0.27247, 0.464754" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0119897, 0.0120623, 0.0120992", \
          "0.00940284, 0.0093642, 0.00933287", \
          "0.00343846, 0.00272762, 0.00155782" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00762567, -0.010716, -0.0205262", \
          "-0.0101155, -0.0133224, -0.0232009", \
          "-0.0202818, -0.0241051, -0.0348634" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0120713, 0.0121495, 0.0121909", \
          "0.00947223, 0.00943943, 0.00941675", \
          "0.0035002, 0.00279206, 0.00162874" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00760806, -0.0106955, -0.0205018", \
          "-0.0101307, -0.0133373, -0.023212", \
          "-0.020325, -0.0241485, -0.0349069" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00940445, 0.00941514, 0.00940753", \
          "0.006, 0.00595151, 0.00589011", \
          "-0.00499549, -0.00547828, -0.0061782" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00637023, -0.00949514, -0.0193405", \
          "-0.0090605, -0.0122973, -0.0222219", \
          "-0.0201799, -0.0239549, -0.0346928" \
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
      capacitance : 0.00248897;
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
      capacitance : 0.00215565;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00451846;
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
          "0.315505, 0.474622, 0.927038", \
          "0.347758, 0.507124, 0.95958", \
          "0.414483, 0.573642, 1.02601" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0768148, 0.163282, 0.439978", \
          "0.0769624, 0.16324, 0.439978", \
          "0.0766834, 0.163298, 0.439993" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.188899, 0.268452, 0.490095", \
          "0.219309, 0.299005, 0.520931", \
          "0.27368, 0.353377, 0.575056" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0359614, 0.0769965, 0.2097", \
          "0.03629, 0.0771057, 0.209781", \
          "0.0362998, 0.0770208, 0.209756" \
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
          "0.309634, 0.468881, 0.921242", \
          "0.342369, 0.501477, 0.953878", \
          "0.408813, 0.568112, 1.02064" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.07695, 0.163255, 0.439991", \
          "0.0768186, 0.16329, 0.439981", \
          "0.0769799, 0.163274, 0.439971" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.195121, 0.274946, 0.49714", \
          "0.225629, 0.305552, 0.527676", \
          "0.279477, 0.35928, 0.581718" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0365755, 0.0777281, 0.210395", \
          "0.0364231, 0.0775451, 0.210363", \
          "0.0365201, 0.0775138, 0.210431" \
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
          "0.230469, 0.389869, 0.842312", \
          "0.260174, 0.419154, 0.871542", \
          "0.429062, 0.58669, 1.03738" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0769356, 0.163171, 0.439971", \
          "0.0768117, 0.163324, 0.439979", \
          "0.0814413, 0.165568, 0.440494" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.146262, 0.225856, 0.447733", \
          "0.142827, 0.222203, 0.443938", \
          "0.130337, 0.22328, 0.453244" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0359821, 0.0771558, 0.209952", \
          "0.0369028, 0.0776235, 0.209888", \
          "0.0522646, 0.0962248, 0.225225" \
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
          "0.118741, 0.214243, 0.492219", \
          "0.150905, 0.246038, 0.524149", \
          "0.290612, 0.393264, 0.670129" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0398, 0.0906693, 0.260438", \
          "0.0400659, 0.090949, 0.260408", \
          "0.060174, 0.115621, 0.265349" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.119568, 0.198666, 0.419927", \
          "0.114912, 0.193581, 0.414856", \
          "0.0894216, 0.185934, 0.414633" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0348423, 0.07608, 0.209004", \
          "0.03593, 0.0763827, 0.209099", \
          "0.0571346, 0.102091, 0.225743" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00170075, -0.00174898, -0.00174458", \
          "-0.00433624, -0.00438442, -0.00439811", \
          "-0.0101395, -0.0101881, -0.0102728" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0238961, 0.0240068, 0.0240993", \
          "0.0266285, 0.0267385, 0.0268313", \
          "0.0323098, 0.0324155, 0.032509" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00195767, -0.00200685, -0.00199977", \
          "-0.00459633, -0.00464546, -0.00465553", \
          "-0.0104131, -0.010463, -0.0105411" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0239237, 0.0240257, 0.0241196", \
          "0.0266347, 0.0267358, 0.0268299", \
          "0.0322976, 0.032393, 0.032488" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00332666, -0.00336629, -0.00332189", \
          "-0.00355919, -0.00362508, -0.00360297", \
          "-0.00541628, -0.00562731, -0.00587072" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0124194, 0.0125479, 0.0126417", \
          "0.0118231, 0.0119045, 0.0120019", \
          "0.0127186, 0.012683, 0.0127314" \
          );
        }
      }
      internal_power () {
        related_pin : "CON";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00155532, 0.00173489, 0.00187047", \
          "0.00168448, 0.00179986, 0.00194344", \
          "0.0021862, 0.00950962, 0.00954778" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0177189, 0.017842, 0.017931", \
          "0.0168163, 0.0168976, 0.0169931", \
          "0.0170451, 0.0170028, 0.0166234" \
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
      capacitance : 0.00249743;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00249544;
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
      capacitance : 0.00216139;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00453938;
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
          "0.189457, 0.2415, 0.405324", \
          "0.219547, 0.272486, 0.435822", \
          "0.28051, 0.332958, 0.496725" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0210999, 0.0486029, 0.148178", \
          "0.0216219, 0.0482054, 0.148164", \
          "0.0216824, 0.0486557, 0.14816" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.340215, 0.412267, 0.6307", \
          "0.375411, 0.447212, 0.665635", \
          "0.47315, 0.544975, 0.763228" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0352491, 0.0708042, 0.204118", \
          "0.0350553, 0.070607, 0.204083", \
          "0.0351915, 0.0707552, 0.204152" \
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
          "0.188269, 0.240246, 0.403793", \
          "0.217424, 0.270247, 0.433815", \
          "0.276832, 0.328876, 0.492292" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.020367, 0.0485538, 0.148146", \
          "0.0215595, 0.0484987, 0.148189", \
          "0.0211615, 0.0485065, 0.14821" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.338537, 0.410332, 0.628722", \
          "0.373638, 0.445438, 0.663697", \
          "0.475256, 0.547053, 0.765467" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.035075, 0.0705735, 0.204078", \
          "0.0351528, 0.0706812, 0.204115", \
          "0.0351194, 0.0706081, 0.204106" \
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
          "0.170957, 0.223915, 0.387444", \
          "0.167503, 0.220366, 0.38392", \
          "0.156538, 0.209043, 0.372347" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0215736, 0.0484495, 0.148187", \
          "0.0216404, 0.0485198, 0.148193", \
          "0.0248037, 0.0503958, 0.148636" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.267973, 0.339759, 0.558124", \
          "0.29706, 0.369196, 0.587607", \
          "0.46585, 0.537658, 0.756079" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0351029, 0.0705331, 0.204118", \
          "0.0352668, 0.0708165, 0.204147", \
          "0.0352889, 0.0708222, 0.204135" \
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
          "0.145515, 0.19771, 0.36096", \
          "0.138691, 0.191957, 0.355349", \
          "0.114108, 0.167282, 0.330338" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0210263, 0.0480521, 0.14807", \
          "0.0215165, 0.0481607, 0.148149", \
          "0.0257703, 0.0508877, 0.148837" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.155317, 0.225567, 0.444287", \
          "0.186494, 0.256914, 0.47587", \
          "0.33021, 0.400515, 0.619014" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0251478, 0.064418, 0.202077", \
          "0.0253783, 0.0643618, 0.20207", \
          "0.0291913, 0.0660972, 0.202337" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0202778, 0.0204207, 0.0205149", \
          "0.0229868, 0.0231299, 0.0232244", \
          "0.0292421, 0.0293838, 0.029478" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00594512, 0.0060517, 0.00620591", \
          "0.00316077, 0.00326739, 0.00342149", \
          "-0.00487217, -0.00476636, -0.00461275" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0196606, 0.0198043, 0.0198985", \
          "0.0223037, 0.022446, 0.0225404", \
          "0.0283485, 0.0284913, 0.0285859" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00554031, 0.00564673, 0.00580085", \
          "0.00274695, 0.00285355, 0.00300765", \
          "-0.00542588, -0.0053204, -0.00516697" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0154275, 0.0155709, 0.0156651", \
          "0.0148212, 0.0149602, 0.0150558", \
          "0.0156833, 0.0157963, 0.0159029" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.000576176, -0.000469219, -0.000314809", \
          "-0.000811543, -0.00070481, -0.00055085", \
          "-0.0026954, -0.00259809, -0.00245189" \
          );
        }
      }
      internal_power () {
        related_pin : "CO";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0241403, 0.0242875, 0.0243803", \
          "0.0232178, 0.0233645, 0.0234611", \
          "0.023413, 0.023518, 0.0236251" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00685625, 0.00703308, 0.0071759", \
          "0.00675975, 0.00693132, 0.00707335", \
          "0.00793179, 0.00804176, 0.00818782" \
          );
        }
      }
    }
  }
  cell (mirror_adder) {
    area : 34.4736;
    cell_leakage_power : 355.924;
    leakage_power () {
      value : 422.435;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 432.915;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 385.731;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 351.369;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 368.664;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 323.57;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 311.952;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 250.759;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0126785;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0119741;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.0103997;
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
          "0.23805, 0.283023, 0.422377", \
          "0.261422, 0.306614, 0.445966", \
          "0.343199, 0.388118, 0.527303" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0281298, 0.0512636, 0.132483", \
          "0.028711, 0.0512334, 0.13246", \
          "0.029091, 0.051689, 0.132716" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.209568, 0.248692, 0.354205", \
          "0.238163, 0.27732, 0.382031", \
          "0.330225, 0.367948, 0.472385" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0248289, 0.0484627, 0.106934", \
          "0.0246509, 0.0444898, 0.106922", \
          "0.0252437, 0.0445282, 0.104808" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.227015, 0.271095, 0.410713", \
          "0.254255, 0.298249, 0.437943", \
          "0.351738, 0.396143, 0.535127" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0254566, 0.0496988, 0.132734", \
          "0.0254199, 0.0496921, 0.132745", \
          "0.0279068, 0.0510698, 0.132572" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.207146, 0.246257, 0.350744", \
          "0.236229, 0.275618, 0.38035", \
          "0.328016, 0.366979, 0.47227" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0251687, 0.0453994, 0.105478", \
          "0.0256182, 0.0453416, 0.105565", \
          "0.0271786, 0.04739, 0.106611" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.222653, 0.267871, 0.407169", \
          "0.250211, 0.295086, 0.434407", \
          "0.346189, 0.389921, 0.528782" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0254865, 0.0494296, 0.132679", \
          "0.0255517, 0.0495424, 0.132699", \
          "0.0257915, 0.0503046, 0.133131" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.201008, 0.240558, 0.345633", \
          "0.231458, 0.270418, 0.375292", \
          "0.326684, 0.364109, 0.468247" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0254252, 0.0453261, 0.105536", \
          "0.0253481, 0.0454385, 0.105515", \
          "0.0256071, 0.0458531, 0.106023" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.0307078, 0.0310253, 0.0315033", \
          "0.030258, 0.0305318, 0.03098", \
          "0.0302108, 0.0303342, 0.0306821" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0121045, 0.0123982, 0.0128298", \
          "0.0113835, 0.011709, 0.0120243", \
          "0.0110929, 0.0112784, 0.0116287" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0286915, 0.0290064, 0.0294276", \
          "0.0283649, 0.0286301, 0.0290354", \
          "0.0288996, 0.028986, 0.0293018" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0130667, 0.0134464, 0.0139363", \
          "0.0124721, 0.0128148, 0.0132833", \
          "0.0132654, 0.0134031, 0.0137018" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0270865, 0.0273889, 0.0278019", \
          "0.0267327, 0.0269733, 0.0273653", \
          "0.0269201, 0.0269493, 0.027221" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0153299, 0.0157053, 0.0161924", \
          "0.0148341, 0.0151477, 0.0155959", \
          "0.0148645, 0.0149799, 0.0152988" \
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
          "0.13303, 0.185279, 0.330662", \
          "0.163093, 0.214685, 0.360001", \
          "0.253458, 0.308447, 0.454576" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0276146, 0.0531945, 0.137486", \
          "0.0270859, 0.0530513, 0.137438", \
          "0.033558, 0.0588177, 0.140387" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.167795, 0.217079, 0.331094", \
          "0.19123, 0.240367, 0.354735", \
          "0.271577, 0.324614, 0.440167" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0310923, 0.0550812, 0.117081", \
          "0.0315694, 0.0549346, 0.117086", \
          "0.036891, 0.0604172, 0.120906" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.124123, 0.176147, 0.321228", \
          "0.155108, 0.206637, 0.351722", \
          "0.256696, 0.310715, 0.455904" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0276568, 0.0533154, 0.138071", \
          "0.0271586, 0.0532756, 0.137021", \
          "0.0359883, 0.0603813, 0.139594" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.156906, 0.206236, 0.320229", \
          "0.18394, 0.233215, 0.347094", \
          "0.284303, 0.33587, 0.450885" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0313006, 0.0551625, 0.117088", \
          "0.0312095, 0.0551743, 0.117046", \
          "0.0384006, 0.0612444, 0.120199" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.119879, 0.171511, 0.317371", \
          "0.15114, 0.202971, 0.348061", \
          "0.25014, 0.305414, 0.450721" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0274436, 0.0532268, 0.137397", \
          "0.0273383, 0.0531362, 0.137448", \
          "0.0365058, 0.0608583, 0.140418" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.145798, 0.194733, 0.310797", \
          "0.173543, 0.222503, 0.338342", \
          "0.271079, 0.323508, 0.440732" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0302665, 0.0567384, 0.119331", \
          "0.0300129, 0.0569408, 0.119411", \
          "0.0384075, 0.0657308, 0.124144" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.0121045, 0.0124531, 0.0129241", \
          "0.0113835, 0.011709, 0.012152", \
          "0.0110929, 0.0112784, 0.0116287" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0307078, 0.0310253, 0.0315033", \
          "0.030258, 0.0305318, 0.03098", \
          "0.0302108, 0.0303342, 0.0306821" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0137513, 0.0140796, 0.0139363", \
          "0.0132066, 0.0135124, 0.013911", \
          "0.0132654, 0.0134031, 0.0137018" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0289472, 0.0292602, 0.0297333", \
          "0.0286159, 0.0288847, 0.0293211", \
          "0.0288996, 0.028986, 0.0293018" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0147712, 0.015114, 0.0155592", \
          "0.0142822, 0.0145921, 0.0150061", \
          "0.0141382, 0.014275, 0.0145807" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0267755, 0.0273889, 0.0278019", \
          "0.0264155, 0.0269733, 0.0273653", \
          "0.0264344, 0.0269493, 0.027221" \
          );
        }
      }
    }
  }
  cell (ms_reg2) {
    area : 58.0608;
    cell_leakage_power : 481.011;
    leakage_power () {
      value : 474.903;
      when : "!CK&!D0&!D1";
    }
    leakage_power () {
      value : 482.975;
      when : "!CK&!D0&D1";
    }
    leakage_power () {
      value : 477.174;
      when : "CK&D0&!D1";
    }
    leakage_power () {
      value : 488.991;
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
      capacitance : 0.00333076;
    }
    pin (D0) {
      direction : input;
      capacitance : 0.00551928;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "-0.0625, 0.0559896", \
          "-0.203906, -0.0755208" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.00520833, 0.108724", \
          "-0.0830729, 0.0453125" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "0.0729167, 0.00911458", \
          "0.217122, 0.124609" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.000651042, -0.0664062", \
          "0.092513, -0.0094401" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      capacitance : 0.00542507;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "-0.0625, 0.0559896", \
          "-0.203906, -0.0755208" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.00520833, 0.108724", \
          "-0.0830729, 0.0453125" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "0.0729167, 0.00911458", \
          "0.217122, 0.124609" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.000651042, -0.0664062", \
          "0.092513, -0.0094401" \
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
          "0.290801, 0.332219, 0.472122", \
          "0.326554, 0.367922, 0.507842", \
          "0.44106, 0.482816, 0.622537" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0466401, 0.0688568, 0.151732", \
          "0.0464655, 0.0689313, 0.151757", \
          "0.0466875, 0.0686363, 0.151705" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.241355, 0.277732, 0.385641", \
          "0.277718, 0.314041, 0.421924", \
          "0.39332, 0.428769, 0.53692" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0506302, 0.0685233, 0.129419", \
          "0.0506622, 0.068553, 0.129449", \
          "0.0511625, 0.0692905, 0.12982" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00308299, 0.00119692, 0.0388125", \
          "-0.00122902, 0.0125986, 0.0400646", \
          "0.0399105, 0.0401192, 0.0403503" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00161178, 0.0125766, 0.0774286", \
          "0.000516111, 0.0236653, 0.0814402", \
          "0.039868, 0.0502202, 0.0822174" \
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
          "0.290392, 0.331772, 0.471659", \
          "0.326137, 0.367593, 0.507431", \
          "0.440647, 0.482423, 0.622094" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0466544, 0.0687014, 0.151546", \
          "0.0464754, 0.0687649, 0.151568", \
          "0.0467643, 0.0684062, 0.151495" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.241017, 0.27712, 0.384955", \
          "0.277372, 0.313426, 0.421239", \
          "0.392887, 0.42812, 0.536305" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0507072, 0.0684058, 0.129268", \
          "0.0507303, 0.0684817, 0.129311", \
          "0.0511733, 0.0691355, 0.129653" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00308118, 0.00121996, 0.0387869", \
          "-0.00119712, 0.0126737, 0.0400093", \
          "0.0398269, 0.0400438, 0.0402825" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00160516, 0.0126352, 0.0773481", \
          "0.000597362, 0.0237915, 0.0812095", \
          "0.0395754, 0.0499266, 0.0819255" \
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
          "0.250064, 0.329974, 0.563713", \
          "0.286458, 0.366314, 0.599985", \
          "0.40198, 0.481493, 0.71513" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0228848, 0.0501107, 0.14111", \
          "0.0229019, 0.0500865, 0.141125", \
          "0.0233766, 0.0498296, 0.141082" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.290437, 0.362802, 0.583446", \
          "0.326419, 0.39826, 0.619082", \
          "0.441186, 0.513514, 0.733834" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0203538, 0.043368, 0.122385", \
          "0.0202654, 0.0432649, 0.122357", \
          "0.0196263, 0.0435027, 0.122473" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00305178, 0.0010566, 0.0342286", \
          "-0.000923891, 0.0121453, 0.0382402", \
          "0.038428, 0.0387002, 0.0390174" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00164298, 0.0127169, 0.0820124", \
          "0.000210985, 0.0241186, 0.0832646", \
          "0.0413505, 0.0516392, 0.0835503" \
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
          "0.248613, 0.328344, 0.561801", \
          "0.284973, 0.364663, 0.598104", \
          "0.399338, 0.479435, 0.713363" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0221418, 0.0493264, 0.140455", \
          "0.022075, 0.0492731, 0.140462", \
          "0.0229179, 0.0493786, 0.140305" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.289375, 0.361285, 0.582034", \
          "0.325291, 0.397192, 0.61777", \
          "0.438907, 0.512129, 0.732531" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0197528, 0.0427234, 0.12181", \
          "0.0194712, 0.0428586, 0.121805", \
          "0.0195366, 0.0429251, 0.121954" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00304516, 0.00111516, 0.0341481", \
          "-0.000842639, 0.0122715, 0.0380095", \
          "0.0381354, 0.0384066, 0.0387255" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00164117, 0.0127399, 0.0819869", \
          "0.000242887, 0.0241936, 0.0832093", \
          "0.0412669, 0.0515638, 0.0834825" \
          );
        }
      }
    }
  }
}
