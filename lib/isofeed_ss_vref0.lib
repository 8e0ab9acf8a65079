library (isofeed_ss_vref0) {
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
    cell_leakage_power : 1.55498e+07;
    leakage_power () {
      value : 485.069;
      when : "!A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 308.7;
      when : "!A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 669.201;
      when : "!A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 308.7;
      when : "!A&!B&CI&CLK";
    }
    leakage_power () {
      value : 789.344;
      when : "!A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 308.7;
      when : "!A&B&!CI&CLK";
    }
    leakage_power () {
      value : 6.0772e+07;
      when : "!A&B&CI&!CLK";
    }
    leakage_power () {
      value : 308.7;
      when : "!A&B&CI&CLK";
    }
    leakage_power () {
      value : 789.344;
      when : "A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 308.7;
      when : "A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 6.0772e+07;
      when : "A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 308.7;
      when : "A&!B&CI&CLK";
    }
    leakage_power () {
      value : 6.32361e+07;
      when : "A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 308.7;
      when : "A&B&!CI&CLK";
    }
    leakage_power () {
      value : 6.40121e+07;
      when : "A&B&CI&!CLK";
    }
    leakage_power () {
      value : 308.7;
      when : "A&B&CI&CLK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00524996;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00535885;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00295832;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00243213;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00445636;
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
          "0.216843, 0.359397, 0.805264", \
          "0.194313, 0.335727, 0.781026", \
          "0.134593, 0.274137, 0.705447" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.118973, 0.207432, 0.485392", \
          "0.129167, 0.21226, 0.48517", \
          "0.165532, 0.240683, 0.501513" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.364995, 0.579072, 1.24366", \
          "0.39721, 0.610224, 1.27833", \
          "0.558913, 0.755274, 1.40861" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.213768, 0.355842, 0.789303", \
          "0.21267, 0.355051, 0.790802", \
          "0.279877, 0.393081, 0.797164" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.218324, 0.360909, 0.806866", \
          "0.195686, 0.337164, 0.782592", \
          "0.135729, 0.275994, 0.706941" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.118927, 0.207366, 0.485378", \
          "0.129526, 0.212253, 0.485144", \
          "0.165775, 0.241286, 0.50226" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.365844, 0.580105, 1.24489", \
          "0.397902, 0.611102, 1.27944", \
          "0.559782, 0.756094, 1.40953" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.213885, 0.355994, 0.789446", \
          "0.212774, 0.355236, 0.790963", \
          "0.280094, 0.393303, 0.797296" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.185043, 0.316009, 0.726852", \
          "0.156938, 0.286501, 0.696539", \
          "0.0686912, 0.188722, 0.589004" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.107157, 0.188074, 0.442601", \
          "0.116832, 0.193727, 0.44258", \
          "0.174525, 0.23487, 0.462239" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.350182, 0.562973, 1.22655", \
          "0.385238, 0.596088, 1.26192", \
          "0.56211, 0.755514, 1.40292" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.212739, 0.355308, 0.789319", \
          "0.213398, 0.354487, 0.790735", \
          "0.291119, 0.401121, 0.798308" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.240259, 0.393416, 0.873208", \
          "0.277466, 0.430786, 0.910835", \
          "0.418584, 0.571858, 1.0515" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.140678, 0.236888, 0.538603", \
          "0.140682, 0.236906, 0.538638", \
          "0.177722, 0.253685, 0.538694" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0859895, 0.131689, 0.278148", \
          "0.125258, 0.171241, 0.316918", \
          "0.253013, 0.313499, 0.462902" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0504358, 0.08171, 0.178341", \
          "0.0624347, 0.0865798, 0.178397", \
          "0.145068, 0.164561, 0.222131" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.00993984, 0.00998754, 0.0100121", \
          "0.0084853, 0.00851506, 0.00855768", \
          "0.00445106, 0.00408748, 0.00359296" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00572507, -0.00838184, -0.0166903", \
          "-0.00768492, -0.0103751, -0.0187576", \
          "-0.0137673, -0.0167491, -0.025554" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0104686, 0.0105194, 0.0105458", \
          "0.00901143, 0.00904586, 0.00909387", \
          "0.00496949, 0.00460884, 0.00412046" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00624503, -0.00889796, -0.0172021", \
          "-0.00821439, -0.0109015, -0.0192787", \
          "-0.0142959, -0.0172773, -0.0260798" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00811354, 0.00812634, 0.00813044", \
          "0.00637054, 0.00636204, 0.00635739", \
          "0.000101853, -0.000142546, -0.000426048" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00506568, -0.00774862, -0.0160892", \
          "-0.00695217, -0.00967656, -0.0181045", \
          "-0.0131748, -0.0161574, -0.0250002" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0111781, 0.0111962, 0.0111833", \
          "0.0111449, 0.0111695, 0.0111972", \
          "0.0112204, 0.0112142, 0.0112246" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000348077, 0.000351819, 0.0003545", \
          "0.000320008, 0.000332532, 0.000344354", \
          "0.000393552, 0.000373974, 0.000362177" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_even) {
    area : 39.9168;
    cell_leakage_power : 1.23991e+07;
    leakage_power () {
      value : 296999;
      when : "!A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 1146.45;
      when : "!A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 4.95406e+07;
      when : "!A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 1146.45;
      when : "!A&!B&CI&CLK";
    }
    leakage_power () {
      value : 4.95418e+07;
      when : "!A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 1152.74;
      when : "!A&B&!CI&CLK";
    }
    leakage_power () {
      value : 427291;
      when : "!A&B&CI&!CLK";
    }
    leakage_power () {
      value : 1152.74;
      when : "!A&B&CI&CLK";
    }
    leakage_power () {
      value : 4.95418e+07;
      when : "A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 1152.74;
      when : "A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 427298;
      when : "A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 1152.74;
      when : "A&!B&CI&CLK";
    }
    leakage_power () {
      value : 837402;
      when : "A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 1159.03;
      when : "A&B&!CI&CLK";
    }
    leakage_power () {
      value : 4.77628e+07;
      when : "A&B&CI&!CLK";
    }
    leakage_power () {
      value : 1159.03;
      when : "A&B&CI&CLK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00240339;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00236907;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00630845;
    }
    pin (CON) {
      direction : input;
      capacitance : 0.00150521;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00230572;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00429546;
    }
    pin (VREF) {
      direction : input;
    }
    pin (S) {
      direction : output;
      function : "(CLK|(A&B&CI)|(CON&(A|B|CI)))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.567494, 0.866832, 1.70933", \
          "0.603833, 0.903167, 1.74567", \
          "0.698625, 0.99806, 1.84065" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.147999, 0.310819, 0.829234", \
          "0.148009, 0.310819, 0.829233", \
          "0.147992, 0.310761, 0.829237" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.29964, 0.431744, 0.805019", \
          "0.335193, 0.46725, 0.840423", \
          "0.417022, 0.549314, 0.922532" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.058203, 0.127348, 0.353757", \
          "0.0582783, 0.127361, 0.353766", \
          "0.0581859, 0.12739, 0.353764" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.553488, 0.852835, 1.69538", \
          "0.589812, 0.88917, 1.73172", \
          "0.68521, 0.984553, 1.82703" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.148026, 0.310783, 0.829232", \
          "0.148019, 0.310776, 0.829234", \
          "0.147958, 0.310823, 0.829241" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.301177, 0.434427, 0.808349", \
          "0.336713, 0.469681, 0.843693", \
          "0.418015, 0.551329, 0.925263" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0588455, 0.128342, 0.354846", \
          "0.0589831, 0.128269, 0.354827", \
          "0.0589604, 0.128448, 0.354888" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.427298, 0.726773, 1.56929", \
          "0.451408, 0.75061, 1.59306", \
          "0.606873, 0.90491, 1.74627" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.147985, 0.310742, 0.829219", \
          "0.148017, 0.310848, 0.829242", \
          "0.14833, 0.311659, 0.829468" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.236878, 0.369409, 0.74304", \
          "0.229732, 0.362099, 0.735383", \
          "0.218563, 0.36159, 0.737205" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0583228, 0.127593, 0.354369", \
          "0.0579911, 0.12753, 0.353926", \
          "0.0732769, 0.143729, 0.36244" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.0932369, 0.176502, 0.427417", \
          "0.13186, 0.215021, 0.466346", \
          "0.232803, 0.320553, 0.571694" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0283537, 0.0745106, 0.22748", \
          "0.0290526, 0.0749716, 0.227736", \
          "0.0461618, 0.0851055, 0.229075" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.261485, 0.394814, 0.770028", \
          "0.298459, 0.43177, 0.806819", \
          "0.441395, 0.573717, 0.94818" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.057989, 0.127473, 0.354908", \
          "0.0579907, 0.127491, 0.354912", \
          "0.0582488, 0.127658, 0.354917" \
          );
        }
      }
      timing () {
        related_pin : "CON";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.203026, 0.361697, 0.819622", \
          "0.232611, 0.390767, 0.848637", \
          "0.377762, 0.538392, 0.996678" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0680299, 0.152078, 0.432627", \
          "0.0679115, 0.152317, 0.432622", \
          "0.077535, 0.167871, 0.435993" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.19615, 0.327563, 0.700711", \
          "0.188138, 0.31969, 0.693105", \
          "0.172306, 0.314079, 0.688211" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0566527, 0.126132, 0.353418", \
          "0.0562674, 0.125982, 0.35341", \
          "0.0776261, 0.144565, 0.359342" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "-0.000410747, -0.000432594, -0.00246414", \
          "-0.00234266, -0.00235608, -0.002995", \
          "-0.0067936, -0.00680672, -0.00675669" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0183275, 0.0184504, 0.0185446", \
          "0.0199744, 0.0200861, 0.0201711", \
          "0.0240654, 0.024162, 0.0242365" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "-0.00119811, -0.00121869, -0.00311032", \
          "-0.00313191, -0.00314573, -0.0037367", \
          "-0.00759163, -0.00760534, -0.00755536" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0185118, 0.0186499, 0.018778", \
          "0.0201646, 0.0202877, 0.0204021", \
          "0.0242668, 0.024368, 0.0244616" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "-0.00193337, -0.00194203, -0.00291059", \
          "-0.00237533, -0.00239342, -0.00265463", \
          "-0.0034732, -0.00354177, -0.00353474" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00962562, 0.00977177, 0.00988787", \
          "0.00928597, 0.00939058, 0.00948777", \
          "0.00927856, 0.00931236, 0.00938209" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00491184, 0.00503411, 0.00504924", \
          "0.00479514, 0.00492754, 0.00498076", \
          "0.00475165, 0.00484989, 0.00494146" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0100392, 0.0102075, 0.00898023", \
          "0.0099788, 0.0101325, 0.00888307", \
          "0.00999632, 0.0100972, 0.00879275" \
          );
        }
      }
      internal_power () {
        related_pin : "CON";
        rise_power (energy_3x3) {
          values ( \
          "0.00143651, 0.00159173, 0.00169388", \
          "0.00109897, 0.00122299, 0.00133418", \
          "0.00105231, 0.00624633, 0.00634085" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0151274, 0.0152483, 0.0153439", \
          "0.0145425, 0.0146424, 0.0147399", \
          "0.0141558, 0.0141987, 0.0142843" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_odd) {
    area : 39.9168;
    cell_leakage_power : 1.23994e+07;
    leakage_power () {
      value : 837459;
      when : "!A&!B&!CIN&!CLK";
    }
    leakage_power () {
      value : 1570.09;
      when : "!A&!B&!CIN&CLK";
    }
    leakage_power () {
      value : 4.77632e+07;
      when : "!A&!B&CIN&!CLK";
    }
    leakage_power () {
      value : 1570.09;
      when : "!A&!B&CIN&CLK";
    }
    leakage_power () {
      value : 4.95422e+07;
      when : "!A&B&!CIN&!CLK";
    }
    leakage_power () {
      value : 1558.66;
      when : "!A&B&!CIN&CLK";
    }
    leakage_power () {
      value : 427349;
      when : "!A&B&CIN&!CLK";
    }
    leakage_power () {
      value : 1558.66;
      when : "!A&B&CIN&CLK";
    }
    leakage_power () {
      value : 4.95422e+07;
      when : "A&!B&!CIN&!CLK";
    }
    leakage_power () {
      value : 1558.66;
      when : "A&!B&!CIN&CLK";
    }
    leakage_power () {
      value : 427343;
      when : "A&!B&CIN&!CLK";
    }
    leakage_power () {
      value : 1558.66;
      when : "A&!B&CIN&CLK";
    }
    leakage_power () {
      value : 297046;
      when : "A&B&!CIN&!CLK";
    }
    leakage_power () {
      value : 1547.24;
      when : "A&B&!CIN&CLK";
    }
    leakage_power () {
      value : 4.9541e+07;
      when : "A&B&CIN&!CLK";
    }
    leakage_power () {
      value : 1547.24;
      when : "A&B&CIN&CLK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00241187;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00241264;
    }
    pin (CIN) {
      direction : input;
      capacitance : 0.00630754;
    }
    pin (CO) {
      direction : input;
      capacitance : 0.00187729;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00230412;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00432074;
    }
    pin (VREF) {
      direction : input;
    }
    pin (S) {
      direction : output;
      function : "(!CLK&!((!A&!B&CIN)|(CO&(!A|!B|CIN))))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.300378, 0.381982, 0.633761", \
          "0.335392, 0.416761, 0.668319", \
          "0.418025, 0.500134, 0.751777" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0314262, 0.0749408, 0.229377", \
          "0.0317161, 0.0749256, 0.229392", \
          "0.0318474, 0.0749996, 0.229378" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.61016, 0.732482, 1.09922", \
          "0.64669, 0.768979, 1.13573", \
          "0.769932, 0.892387, 1.25896" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0638526, 0.122637, 0.346175", \
          "0.0638514, 0.122635, 0.346173", \
          "0.0637662, 0.12271, 0.346211" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.303174, 0.385058, 0.636605", \
          "0.337366, 0.419144, 0.67087", \
          "0.417478, 0.499343, 0.751036" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0321177, 0.0749044, 0.229346", \
          "0.0316955, 0.0750326, 0.2294", \
          "0.0321549, 0.0752078, 0.22944" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.601528, 0.724209, 1.09083", \
          "0.638031, 0.760668, 1.12727", \
          "0.76406, 0.886199, 1.25288" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0638331, 0.122644, 0.346209", \
          "0.0638388, 0.122632, 0.346168", \
          "0.0637619, 0.122707, 0.346164" \
          );
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.277439, 0.358787, 0.610298", \
          "0.270084, 0.351897, 0.603442", \
          "0.259072, 0.340671, 0.592352" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0319443, 0.0749613, 0.229393", \
          "0.0319473, 0.0748116, 0.229322", \
          "0.0349134, 0.0765573, 0.22981" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.491907, 0.614579, 0.981188", \
          "0.516305, 0.638491, 1.00534", \
          "0.671662, 0.793922, 1.16051" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0638135, 0.122659, 0.346215", \
          "0.0638389, 0.122624, 0.346215", \
          "0.0638184, 0.122759, 0.346204" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.301757, 0.38399, 0.635609", \
          "0.338925, 0.421019, 0.672614", \
          "0.482001, 0.56348, 0.814983" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0317787, 0.0748789, 0.229349", \
          "0.0318451, 0.0748581, 0.22934", \
          "0.0320585, 0.0749406, 0.229362" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.148105, 0.266903, 0.634723", \
          "0.186067, 0.304966, 0.67289", \
          "0.287766, 0.406099, 0.774379" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.031623, 0.10428, 0.339702", \
          "0.0314764, 0.104259, 0.339722", \
          "0.0335633, 0.104657, 0.339759" \
          );
        }
      }
      timing () {
        related_pin : "CO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.236716, 0.318063, 0.569552", \
          "0.227733, 0.309676, 0.561367", \
          "0.210912, 0.29308, 0.54459" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0316921, 0.0748069, 0.229323", \
          "0.0312867, 0.0747683, 0.229323", \
          "0.0354936, 0.0767135, 0.229788" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.27023, 0.389169, 0.757216", \
          "0.296451, 0.415325, 0.78333", \
          "0.446596, 0.565169, 0.933068" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0414749, 0.108513, 0.341492", \
          "0.0414783, 0.108515, 0.341474", \
          "0.0428137, 0.108956, 0.341521" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.0154185, 0.0155575, 0.0156474", \
          "0.0170505, 0.0171796, 0.0172611", \
          "0.0211655, 0.0212828, 0.0213552" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00574004, 0.00583345, 0.00595416", \
          "0.00391501, 0.00399219, 0.00411127", \
          "-0.00175197, -0.00167757, -0.00155912" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0158662, 0.0160217, 0.0161448", \
          "0.0174867, 0.0176288, 0.0177393", \
          "0.0215241, 0.021648, 0.0217405" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00481816, 0.00491018, 0.00503031", \
          "0.00298893, 0.00306589, 0.00318489", \
          "-0.00267722, -0.00260284, -0.00248441" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (energy_3x3) {
          values ( \
          "0.0120229, 0.0121728, 0.012287", \
          "0.0116809, 0.0118112, 0.011901", \
          "0.0116504, 0.0117567, 0.0118358" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000282506, 0.000363382, 0.000482639", \
          "-0.00015812, -8.2797e-05, 3.58413e-05", \
          "-0.00126447, -0.0011905, -0.00107357" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0124259, 0.0125774, 0.0126932", \
          "0.012366, 0.0125059, 0.0126107", \
          "0.0123788, 0.0125021, 0.0125898" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00731334, 0.00746972, 0.00749656", \
          "0.00718261, 0.00733613, 0.00737298", \
          "0.00707284, 0.00721678, 0.0072942" \
          );
        }
      }
      internal_power () {
        related_pin : "CO";
        rise_power (energy_3x3) {
          values ( \
          "0.0200273, 0.0201599, 0.0202565", \
          "0.01951, 0.019638, 0.0197299", \
          "0.0190536, 0.0191609, 0.0192538" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00546494, 0.00559703, 0.00571424", \
          "0.00490248, 0.00503466, 0.00515095", \
          "0.00501252, 0.00512188, 0.00523886" \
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
          "0.375856, 0.446647, 0.661001", \
          "0.402481, 0.473277, 0.687638", \
          "0.499728, 0.57075, 0.785231" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.044088, 0.0792778, 0.205373", \
          "0.0441446, 0.0793042, 0.205388", \
          "0.0443742, 0.0791252, 0.205371" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.336806, 0.400108, 0.573061", \
          "0.368094, 0.431495, 0.603463", \
          "0.478315, 0.54152, 0.712798" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0385102, 0.0775524, 0.174891", \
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
          "0.357036, 0.426806, 0.641549", \
          "0.388075, 0.458261, 0.673475", \
          "0.494252, 0.56465, 0.779192" \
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
          "0.329661, 0.393361, 0.565536", \
          "0.363516, 0.426882, 0.59902", \
          "0.468759, 0.532599, 0.704579" \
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
          "0.352385, 0.422381, 0.637468", \
          "0.380347, 0.450132, 0.665079", \
          "0.491638, 0.560865, 0.775681" \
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
          "0.322167, 0.38634, 0.558355", \
          "0.353127, 0.416429, 0.588463", \
          "0.465538, 0.528056, 0.700237" \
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
          "0.0245965, 0.024864, 0.0252489", \
          "0.0243018, 0.0245539, 0.0249197", \
          "0.0240025, 0.0241931, 0.0245059" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0101625, 0.0103755, 0.0107153", \
          "0.00968861, 0.00997087, 0.010196", \
          "0.00925832, 0.00947882, 0.00978866" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0230222, 0.0232792, 0.0236129", \
          "0.0228406, 0.0230854, 0.0234129", \
          "0.0228201, 0.022996, 0.0232929" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0108249, 0.011128, 0.0115005", \
          "0.010509, 0.0108007, 0.0111678", \
          "0.0100053, 0.010221, 0.0105414" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.021789, 0.0220402, 0.0223701", \
          "0.021557, 0.0217898, 0.0221097", \
          "0.0212824, 0.0214243, 0.021696" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0125677, 0.0128722, 0.0132515", \
          "0.0122858, 0.0125671, 0.0129264", \
          "0.0119259, 0.0121084, 0.0124063" \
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
          "0.21461, 0.295583, 0.519946", \
          "0.246556, 0.32746, 0.552037", \
          "0.357834, 0.439417, 0.66368" \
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
          "0.263437, 0.342464, 0.528436", \
          "0.289982, 0.368959, 0.554908", \
          "0.388119, 0.467417, 0.653176" \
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
          "0.198964, 0.279873, 0.503728", \
          "0.22969, 0.311914, 0.536886", \
          "0.349928, 0.431277, 0.654457" \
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
          "0.245746, 0.324924, 0.51043", \
          "0.273313, 0.352422, 0.537749", \
          "0.387448, 0.466721, 0.652013" \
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
          "0.191896, 0.273291, 0.497722", \
          "0.22377, 0.304547, 0.528654", \
          "0.343183, 0.42478, 0.648164" \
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
          "0.228556, 0.308082, 0.496495", \
          "0.256359, 0.335769, 0.524206", \
          "0.372238, 0.451182, 0.639039" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0476239, 0.090916, 0.193784", \
          "0.0476205, 0.090917, 0.193771", \
          "0.0515735, 0.0938551, 0.194385" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.0101625, 0.0104529, 0.0108246", \
          "0.00968861, 0.00997087, 0.0103308", \
          "0.00925832, 0.00947882, 0.00978866" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0245965, 0.024864, 0.0252489", \
          "0.0243018, 0.0245539, 0.0249197", \
          "0.0240025, 0.0241931, 0.0245059" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0113064, 0.0115861, 0.0119242", \
          "0.0109859, 0.0108007, 0.0111678", \
          "0.0106968, 0.0108953, 0.0111733" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.023196, 0.0234643, 0.0238444", \
          "0.022988, 0.0232375, 0.0235954", \
          "0.0228201, 0.022996, 0.0232929" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0121322, 0.0124212, 0.0127734", \
          "0.0118751, 0.0121508, 0.0124881", \
          "0.0114594, 0.0116513, 0.0119354" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0215651, 0.0220402, 0.0223701", \
          "0.0213485, 0.0217898, 0.0221097", \
          "0.0210269, 0.0214243, 0.021696" \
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
      capacitance : 0.00320917;
    }
    pin (D0) {
      direction : input;
      capacitance : 0.00523863;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "-0.104167, 0.0286458", \
          "-0.269987, -0.128385" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.0104167, 0.143229", \
          "-0.0962891, 0.0528646" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "0.120443, 0.0345052", \
          "0.288867, 0.18125" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "-0.000651042, -0.0983073", \
          "0.115169, -0.0151042" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      capacitance : 0.00523048;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "-0.104167, 0.0286458", \
          "-0.269987, -0.128385" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.0104167, 0.143229", \
          "-0.0962891, 0.0528646" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "0.120443, 0.0345052", \
          "0.288867, 0.18125" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "-0.000651042, -0.0983073", \
          "0.115169, -0.0151042" \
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
          "0.466018, 0.52957, 0.745443", \
          "0.502743, 0.566292, 0.782166", \
          "0.635404, 0.698763, 0.914793" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0703132, 0.105963, 0.234495", \
          "0.0703075, 0.105963, 0.234489", \
          "0.0699359, 0.105874, 0.234453" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.387647, 0.446346, 0.623247", \
          "0.424778, 0.483486, 0.660395", \
          "0.559072, 0.61773, 0.794902" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0799682, 0.11039, 0.21123", \
          "0.0799819, 0.110372, 0.21123", \
          "0.0800836, 0.110698, 0.211386" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "0.0327061, 0.0330568, 0.0332433", \
          "0.0326382, 0.0328051, 0.0329824", \
          "0.0320463, 0.0322024, 0.0323727" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0328368, 0.0414295, 0.0673533", \
          "0.0327867, 0.0411887, 0.0671029", \
          "0.0321437, 0.0405208, 0.0664255" \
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
          "0.465617, 0.52902, 0.744806", \
          "0.502343, 0.565743, 0.781533", \
          "0.63499, 0.698157, 0.914175" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0703162, 0.105673, 0.234208", \
          "0.0703115, 0.105673, 0.234208", \
          "0.0699784, 0.105618, 0.234182" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.387076, 0.445371, 0.622192", \
          "0.424218, 0.482525, 0.65935", \
          "0.558508, 0.616887, 0.793935" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0800163, 0.110253, 0.211009", \
          "0.0800402, 0.110241, 0.211012", \
          "0.0802346, 0.110479, 0.211128" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "0.032651, 0.0330035, 0.0331972", \
          "0.0325777, 0.0327515, 0.0329362", \
          "0.0319855, 0.0321486, 0.0323261" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0326157, 0.0412041, 0.0671303", \
          "0.0325628, 0.0409632, 0.0668799", \
          "0.0319207, 0.0402968, 0.0662033" \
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
          "0.401611, 0.529798, 0.901932", \
          "0.438908, 0.566892, 0.939083", \
          "0.5741, 0.701466, 1.07363" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0349115, 0.0772009, 0.21907", \
          "0.0349397, 0.0771519, 0.219072", \
          "0.0349294, 0.0772209, 0.218964" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.469803, 0.587249, 0.942784", \
          "0.506522, 0.623974, 0.979509", \
          "0.638676, 0.75642, 1.11223" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0301564, 0.0692671, 0.19801", \
          "0.0301798, 0.0692666, 0.19801", \
          "0.0305749, 0.0695424, 0.197932" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "0.0316704, 0.0320983, 0.0323613", \
          "0.0316203, 0.0318575, 0.0321109", \
          "0.0309773, 0.0311896, 0.0314336" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0338725, 0.042388, 0.0682352", \
          "0.0338046, 0.0421362, 0.0679743", \
          "0.0332127, 0.0415336, 0.0673646" \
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
          "0.399439, 0.527288, 0.89938", \
          "0.436492, 0.564417, 0.936501", \
          "0.571128, 0.698568, 1.07101" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0338695, 0.0763524, 0.218039", \
          "0.0337953, 0.0763369, 0.218052", \
          "0.0340259, 0.0762345, 0.218042" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.467972, 0.585207, 0.940835", \
          "0.504693, 0.621936, 0.977559", \
          "0.636835, 0.754566, 1.11024" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0290011, 0.0686028, 0.197218", \
          "0.0289999, 0.0685955, 0.197218", \
          "0.0296074, 0.0685845, 0.197177" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "0.0314493, 0.0318729, 0.0321383", \
          "0.0313964, 0.031632, 0.031888", \
          "0.0307543, 0.0309656, 0.0312114" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0338174, 0.0423347, 0.0681891", \
          "0.0337441, 0.0420827, 0.0679281", \
          "0.0331519, 0.0414798, 0.067318" \
          );
        }
      }
    }
  }
}
