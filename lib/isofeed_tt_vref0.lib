library (isofeed_tt_vref0) {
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
    cell_leakage_power : 1.56274e+07;
    leakage_power () {
      value : 94.0025;
      when : "!A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 10.6917;
      when : "!A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 121.628;
      when : "!A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 10.6917;
      when : "!A&!B&CI&CLK";
    }
    leakage_power () {
      value : 140.335;
      when : "!A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 10.6917;
      when : "!A&B&!CI&CLK";
    }
    leakage_power () {
      value : 6.21235e+07;
      when : "!A&B&CI&!CLK";
    }
    leakage_power () {
      value : 10.6917;
      when : "!A&B&CI&CLK";
    }
    leakage_power () {
      value : 140.335;
      when : "A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 10.6917;
      when : "A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 6.21235e+07;
      when : "A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 10.6917;
      when : "A&!B&CI&CLK";
    }
    leakage_power () {
      value : 6.27555e+07;
      when : "A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 10.6917;
      when : "A&B&!CI&CLK";
    }
    leakage_power () {
      value : 6.30357e+07;
      when : "A&B&CI&!CLK";
    }
    leakage_power () {
      value : 10.6917;
      when : "A&B&CI&CLK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00524617;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00543843;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00329079;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00255947;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00410488;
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
          "0.165899, 0.245023, 0.488504", \
          "0.144639, 0.223497, 0.471288", \
          "0.102585, 0.18059, 0.429711" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.166643, 0.27817, 0.628965", \
          "0.171017, 0.278072, 0.63214", \
          "0.187449, 0.298931, 0.645819" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0740485, 0.114199, 0.238376", \
          "0.10474, 0.143707, 0.26735", \
          "0.21326, 0.261995, 0.38512" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0976906, 0.158137, 0.348057", \
          "0.100582, 0.15782, 0.347864", \
          "0.173546, 0.21207, 0.365944" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.167905, 0.24712, 0.49059", \
          "0.14649, 0.225445, 0.4732", \
          "0.103314, 0.181656, 0.431395" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.166666, 0.278156, 0.628885", \
          "0.170838, 0.278042, 0.632101", \
          "0.188086, 0.300035, 0.646453" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0746077, 0.114872, 0.239148", \
          "0.105174, 0.144254, 0.268038", \
          "0.213644, 0.262444, 0.385683" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0977539, 0.158199, 0.348107", \
          "0.1006, 0.157856, 0.347914", \
          "0.17366, 0.212142, 0.36598" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.136934, 0.21528, 0.456245", \
          "0.115641, 0.193278, 0.435197", \
          "0.0497274, 0.125265, 0.36495" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.155493, 0.266751, 0.610421", \
          "0.160679, 0.267855, 0.613287", \
          "0.189061, 0.289359, 0.62405" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0628838, 0.102209, 0.225721", \
          "0.0971405, 0.134733, 0.256848", \
          "0.221498, 0.269934, 0.387258" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0972851, 0.157917, 0.347951", \
          "0.102674, 0.158299, 0.347759", \
          "0.195311, 0.227036, 0.370853" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.159566, 0.245056, 0.508033", \
          "0.195837, 0.281322, 0.546037", \
          "0.335946, 0.42084, 0.686673" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.183513, 0.303389, 0.671203", \
          "0.183527, 0.303464, 0.674327", \
          "0.208544, 0.311722, 0.678714" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0225249, 0.0322329, 0.0631573", \
          "0.0533363, 0.0687589, 0.10137", \
          "0.101014, 0.140303, 0.21559" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0273269, 0.0416179, 0.0890982", \
          "0.0482762, 0.056879, 0.093844", \
          "0.120925, 0.135526, 0.171689" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.00525248, 0.00505361, 0.000977254", \
          "0.00527205, 0.00517652, 0.00260418", \
          "0.00614837, 0.00582098, 0.00486407" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0013358, 0.00258199, 0.00615357", \
          "0.00152466, 0.00261394, 0.00612242", \
          "0.00445169, 0.00541168, 0.00791005" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00525208, 0.00505071, 0.000949883", \
          "0.00527175, 0.00517564, 0.0025879", \
          "0.00636434, 0.00596294, 0.00486154" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000795188, 0.00205852, 0.00564551", \
          "0.000966311, 0.00207183, 0.0056022", \
          "0.0038885, 0.00485485, 0.00736882" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00503774, 0.00490371, 0.00145074", \
          "0.0050499, 0.00499108, 0.00282943", \
          "0.00608488, 0.00565979, 0.00469682" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000877973, 0.00200879, 0.00548257", \
          "0.00137513, 0.0022771, 0.00557638", \
          "0.00534933, 0.00616528, 0.00807109" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0140246, 0.0138462, 0.00863909", \
          "0.0139699, 0.013891, 0.00998173", \
          "0.0141098, 0.0140695, 0.0127957" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000652935, 0.000653225, 0.00065305", \
          "0.000662716, 0.000660683, 0.000657582", \
          "0.000864905, 0.000812353, 0.000751281" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_even) {
    area : 27.2160;
    cell_leakage_power : 1.39202e+07;
    leakage_power () {
      value : 150559;
      when : "!A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 25.3684;
      when : "!A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 5.56636e+07;
      when : "!A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 25.3684;
      when : "!A&!B&CI&CLK";
    }
    leakage_power () {
      value : 5.56638e+07;
      when : "!A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 25.3684;
      when : "!A&B&!CI&CLK";
    }
    leakage_power () {
      value : 213177;
      when : "!A&B&CI&!CLK";
    }
    leakage_power () {
      value : 25.3684;
      when : "!A&B&CI&CLK";
    }
    leakage_power () {
      value : 5.56638e+07;
      when : "A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 25.3684;
      when : "A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 213178;
      when : "A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 25.3684;
      when : "A&!B&CI&CLK";
    }
    leakage_power () {
      value : 422054;
      when : "A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 25.3684;
      when : "A&B&!CI&CLK";
    }
    leakage_power () {
      value : 5.4733e+07;
      when : "A&B&CI&!CLK";
    }
    leakage_power () {
      value : 25.3684;
      when : "A&B&CI&CLK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00308371;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00329585;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00585081;
    }
    pin (MAJN) {
      direction : input;
      capacitance : 0.00161789;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0024572;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00348048;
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
          "0.200878, 0.275131, 0.435049", \
          "0.230224, 0.304456, 0.464362", \
          "0.355585, 0.430085, 0.589913" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0664606, 0.127169, 0.309728", \
          "0.0665954, 0.127139, 0.309741", \
          "0.0702271, 0.129183, 0.31031" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.164125, 0.22106, 0.337762", \
          "0.147451, 0.203456, 0.319393", \
          "0.14812, 0.212891, 0.335626" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0491698, 0.0923973, 0.220274", \
          "0.0478768, 0.091152, 0.219359", \
          "0.0610507, 0.104728, 0.226991" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.195767, 0.270047, 0.429955", \
          "0.22685, 0.301072, 0.460959", \
          "0.373917, 0.447946, 0.607587" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0664881, 0.127153, 0.309766", \
          "0.0664207, 0.127229, 0.309759", \
          "0.0687178, 0.128582, 0.310208" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.169009, 0.226203, 0.34327", \
          "0.147722, 0.205114, 0.322382", \
          "0.146406, 0.211321, 0.334214" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0490458, 0.0927508, 0.220827", \
          "0.0501743, 0.0933803, 0.221061", \
          "0.0610618, 0.105003, 0.227325" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.190515, 0.264786, 0.424719", \
          "0.213539, 0.287715, 0.44755", \
          "0.351202, 0.425876, 0.585431" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0664194, 0.127174, 0.309729", \
          "0.066401, 0.127277, 0.309811", \
          "0.0739981, 0.130727, 0.310808" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.191463, 0.248528, 0.36554", \
          "0.18709, 0.243935, 0.360684", \
          "0.193486, 0.256684, 0.380107" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0492546, 0.0925105, 0.220548", \
          "0.0489916, 0.0923496, 0.220328", \
          "0.0579672, 0.102986, 0.228187" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.0418455, 0.0674869, 0.13806", \
          "0.0736581, 0.100262, 0.171174", \
          "0.124442, 0.162337, 0.235157" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0165454, 0.0467245, 0.146789", \
          "0.0193432, 0.0476301, 0.147", \
          "0.0344585, 0.0585747, 0.148791" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.205583, 0.262667, 0.379864", \
          "0.240073, 0.297095, 0.414267", \
          "0.374534, 0.43135, 0.548281" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0491244, 0.0925051, 0.220413", \
          "0.0492496, 0.0924426, 0.220385", \
          "0.0491475, 0.0927511, 0.220503" \
          );
        }
      }
      timing () {
        related_pin : "MAJN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.121663, 0.178346, 0.297151", \
          "0.148292, 0.204774, 0.323639", \
          "0.263509, 0.327645, 0.448096" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0487117, 0.0915804, 0.231102", \
          "0.0487842, 0.0918047, 0.231198", \
          "0.0672117, 0.103203, 0.233741" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.151492, 0.2076, 0.323558", \
          "0.147451, 0.203456, 0.319393", \
          "0.14812, 0.212891, 0.335626" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0478774, 0.0909598, 0.219297", \
          "0.0478768, 0.091152, 0.219359", \
          "0.0610507, 0.104728, 0.226991" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.0103104, 0.0143319, 0.0231555", \
          "0.0104646, 0.0144814, 0.0233098", \
          "0.013606, 0.0175532, 0.0263242" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00319439, 0.00195132, 0.00114664", \
          "0.00305642, 0.00185414, 0.00108927", \
          "0.00402789, 0.00233998, 0.00116865" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0101337, 0.0141566, 0.0229797", \
          "0.0103964, 0.0144105, 0.0232357", \
          "0.014273, 0.0181947, 0.026946" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00324599, 0.00199574, 0.00118456", \
          "0.00330948, 0.00203546, 0.0011995", \
          "0.00405317, 0.0023806, 0.00124443" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0102873, 0.0142955, 0.0230904", \
          "0.0111415, 0.0151297, 0.0239113", \
          "0.0186061, 0.02248, 0.0311295" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0032191, 0.0019776, 0.00117334", \
          "0.00321013, 0.0019654, 0.00115618", \
          "0.00422569, 0.00257826, 0.00129539" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00431749, 0.00448447, 0.00453125", \
          "0.00422229, 0.0043811, 0.00448409", \
          "0.00443619, 0.0045062, 0.00461972" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0116174, 0.0117017, 0.011937", \
          "0.0115579, 0.0116358, 0.0118598", \
          "0.0117634, 0.0117898, 0.0119544" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        rise_power (energy_3x3) {
          values ( \
          "0.00875897, 0.012024, 0.018751", \
          "0.00985486, 0.0130695, 0.0197972", \
          "0.0172201, 0.020671, 0.0273765" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00304692, 0.00184679, 0.00108601", \
          "0.00305642, 0.00185414, 0.00108927", \
          "0.00402789, 0.00233998, 0.00116865" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_odd) {
    area : 27.2160;
    cell_leakage_power : 1.39203e+07;
    leakage_power () {
      value : 150582;
      when : "!AN&!BN&!CIN&!CLK";
    }
    leakage_power () {
      value : 82.1662;
      when : "!AN&!BN&!CIN&CLK";
    }
    leakage_power () {
      value : 5.56637e+07;
      when : "!AN&!BN&CIN&!CLK";
    }
    leakage_power () {
      value : 82.1662;
      when : "!AN&!BN&CIN&CLK";
    }
    leakage_power () {
      value : 5.56639e+07;
      when : "!AN&BN&!CIN&!CLK";
    }
    leakage_power () {
      value : 82.1662;
      when : "!AN&BN&!CIN&CLK";
    }
    leakage_power () {
      value : 213200;
      when : "!AN&BN&CIN&!CLK";
    }
    leakage_power () {
      value : 82.1663;
      when : "!AN&BN&CIN&CLK";
    }
    leakage_power () {
      value : 5.56639e+07;
      when : "AN&!BN&!CIN&!CLK";
    }
    leakage_power () {
      value : 82.1662;
      when : "AN&!BN&!CIN&CLK";
    }
    leakage_power () {
      value : 213201;
      when : "AN&!BN&CIN&!CLK";
    }
    leakage_power () {
      value : 82.1662;
      when : "AN&!BN&CIN&CLK";
    }
    leakage_power () {
      value : 422077;
      when : "AN&BN&!CIN&!CLK";
    }
    leakage_power () {
      value : 82.1662;
      when : "AN&BN&!CIN&CLK";
    }
    leakage_power () {
      value : 5.47331e+07;
      when : "AN&BN&CIN&!CLK";
    }
    leakage_power () {
      value : 82.1663;
      when : "AN&BN&CIN&CLK";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0030833;
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00329537;
    }
    pin (CIN) {
      direction : input;
      capacitance : 0.00584916;
    }
    pin (MAJN) {
      direction : input;
      capacitance : 0.00161789;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00245721;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00348043;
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
          "0.204326, 0.232367, 0.303801", \
          "0.187092, 0.215113, 0.286501", \
          "0.192731, 0.222143, 0.293734" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0243156, 0.0503282, 0.148704", \
          "0.0238228, 0.0502873, 0.14865", \
          "0.0272931, 0.0519861, 0.14898" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.260438, 0.299596, 0.403081", \
          "0.28982, 0.328934, 0.432434", \
          "0.415774, 0.455061, 0.558513" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0312077, 0.0676854, 0.202989", \
          "0.0312771, 0.0676349, 0.203009", \
          "0.0312494, 0.067763, 0.202983" \
          );
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.209243, 0.237486, 0.308891", \
          "0.188244, 0.216386, 0.287805", \
          "0.19104, 0.220515, 0.292096" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0243079, 0.0503856, 0.148671", \
          "0.0246346, 0.0506037, 0.148736", \
          "0.0272388, 0.052103, 0.149051" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.25533, 0.294525, 0.398005", \
          "0.286377, 0.325568, 0.429044", \
          "0.433681, 0.472952, 0.576404" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0309787, 0.0674723, 0.202994", \
          "0.031093, 0.0676544, 0.202975", \
          "0.0307574, 0.0675167, 0.202975" \
          );
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.231702, 0.259758, 0.33117", \
          "0.22721, 0.255349, 0.326754", \
          "0.23704, 0.266376, 0.337869" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0244579, 0.0505109, 0.148717", \
          "0.0241661, 0.050451, 0.148692", \
          "0.026292, 0.0514604, 0.149045" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.250072, 0.289247, 0.392728", \
          "0.273036, 0.312258, 0.41573", \
          "0.411953, 0.451294, 0.554738" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0311557, 0.067672, 0.202982", \
          "0.0307451, 0.0674578, 0.202977", \
          "0.0315461, 0.0677202, 0.203029" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.245884, 0.274036, 0.345445", \
          "0.280415, 0.308425, 0.379879", \
          "0.41479, 0.443018, 0.514416" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0244813, 0.0500583, 0.148668", \
          "0.0242705, 0.050406, 0.148715", \
          "0.0244205, 0.0501898, 0.148616" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0729022, 0.107552, 0.210172", \
          "0.105224, 0.139894, 0.242663", \
          "0.164183, 0.199523, 0.302509" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0191574, 0.0616205, 0.201072", \
          "0.0196959, 0.0618418, 0.201115", \
          "0.0220844, 0.0624945, 0.201157" \
          );
        }
      }
      timing () {
        related_pin : "MAJN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.191169, 0.219128, 0.29052", \
          "0.187092, 0.215113, 0.286501", \
          "0.192731, 0.222143, 0.293734" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0240233, 0.0503197, 0.148663", \
          "0.0238228, 0.0502873, 0.14865", \
          "0.0272931, 0.0519861, 0.14898" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.170614, 0.207377, 0.310691", \
          "0.197208, 0.233979, 0.337288", \
          "0.318988, 0.35638, 0.459701" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0257415, 0.0643944, 0.201977", \
          "0.0257436, 0.0644066, 0.20198", \
          "0.0276273, 0.0655066, 0.202146" \
          );
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_3x3) {
          values ( \
          "0.0031007, 0.00204986, 0.00115509", \
          "0.0029994, 0.00194561, 0.00108126", \
          "0.0037174, 0.00247045, 0.00128414" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0163029, 0.018563, 0.0243577", \
          "0.0164591, 0.0187162, 0.0245116", \
          "0.0196161, 0.021875, 0.0276651" \
          );
        }
      }
      internal_power () {
        related_pin : "BN";
        rise_power (energy_3x3) {
          values ( \
          "0.00316286, 0.00208829, 0.00120019", \
          "0.00319927, 0.00213476, 0.00122408", \
          "0.00375817, 0.002517, 0.0013563" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0161267, 0.0183885, 0.0241829", \
          "0.0163868, 0.0186484, 0.0244425", \
          "0.0202605, 0.0225209, 0.0283106" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (energy_3x3) {
          values ( \
          "0.00312297, 0.00207743, 0.00119103", \
          "0.00312665, 0.00205943, 0.00116637", \
          "0.00395283, 0.00269207, 0.00145542" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0162669, 0.0185198, 0.0242927", \
          "0.0171163, 0.0193713, 0.0251435", \
          "0.0246213, 0.0268678, 0.0326329" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0145854, 0.0147336, 0.0148928", \
          "0.0145241, 0.0146693, 0.0148228", \
          "0.0147238, 0.0148576, 0.0149961" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00728932, 0.00750111, 0.00754214", \
          "0.00715966, 0.00734932, 0.00740887", \
          "0.00726531, 0.0074409, 0.00754813" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        rise_power (energy_3x3) {
          values ( \
          "0.00298445, 0.00194224, 0.00107962", \
          "0.0029994, 0.00194561, 0.00108126", \
          "0.0037174, 0.00247045, 0.00128414" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0142691, 0.016467, 0.0223443", \
          "0.0153558, 0.0175537, 0.0234299", \
          "0.0230372, 0.0252294, 0.0311071" \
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
          "0.217615, 0.242129, 0.303613", \
          "0.242413, 0.265622, 0.3271", \
          "0.324402, 0.347168, 0.408457" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0281298, 0.0512636, 0.132483", \
          "0.0248453, 0.0512334, 0.13246", \
          "0.0244304, 0.051689, 0.132716" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.192598, 0.215904, 0.270501", \
          "0.221802, 0.245181, 0.298598", \
          "0.313276, 0.335888, 0.389023" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0248289, 0.0445537, 0.106934", \
          "0.0246509, 0.0444898, 0.10465", \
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
          "0.207904, 0.23061, 0.291573", \
          "0.235161, 0.257864, 0.318842", \
          "0.332044, 0.354967, 0.416218" \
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
          "0.189287, 0.213314, 0.267229", \
          "0.218909, 0.242779, 0.296727", \
          "0.309177, 0.3336, 0.388522" \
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
          "0.204449, 0.227006, 0.287943", \
          "0.231681, 0.254243, 0.315184", \
          "0.32754, 0.348958, 0.409618" \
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
          "0.184116, 0.207981, 0.261913", \
          "0.213729, 0.23768, 0.291616", \
          "0.308611, 0.330969, 0.384565" \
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
          "0.0154588, 0.0155918, 0.0158116", \
          "0.0152836, 0.0153025, 0.0155124", \
          "0.015221, 0.0151923, 0.0153595" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00604478, 0.00620783, 0.00637738", \
          "0.0057216, 0.00587764, 0.00608996", \
          "0.00556486, 0.00565521, 0.00582589" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0144169, 0.0145503, 0.0147499", \
          "0.0142074, 0.0143322, 0.0145273", \
          "0.0144791, 0.0145184, 0.0146693" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00656365, 0.00673027, 0.00695337", \
          "0.00628959, 0.00644697, 0.00666375", \
          "0.00664471, 0.00671241, 0.00685922" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0136082, 0.0137361, 0.0139318", \
          "0.0133909, 0.0135036, 0.0136921", \
          "0.0134734, 0.0134858, 0.0136183" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00771019, 0.00787559, 0.00809722", \
          "0.00747079, 0.00761352, 0.00782077", \
          "0.00746342, 0.00751671, 0.00766824" \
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
          "0.113408, 0.14213, 0.209992", \
          "0.14276, 0.171532, 0.239295", \
          "0.23055, 0.263003, 0.333398" \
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
          "0.146625, 0.178621, 0.243572", \
          "0.170258, 0.202126, 0.267025", \
          "0.248649, 0.28377, 0.351817" \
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
          "0.104102, 0.132908, 0.200412", \
          "0.13479, 0.163616, 0.231032", \
          "0.23227, 0.265455, 0.335011" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0276568, 0.0533154, 0.137148", \
          "0.0271586, 0.0532756, 0.137021", \
          "0.0359883, 0.0603813, 0.139594" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.135684, 0.167669, 0.232732", \
          "0.162734, 0.19465, 0.259647", \
          "0.260135, 0.295422, 0.362914" \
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
          "0.0999909, 0.128803, 0.196613", \
          "0.131121, 0.159779, 0.227468", \
          "0.225843, 0.259475, 0.329816" \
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
          "0.125212, 0.156244, 0.222341", \
          "0.15291, 0.183867, 0.249986", \
          "0.247464, 0.282533, 0.351553" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0302665, 0.0535296, 0.119331", \
          "0.0300129, 0.0536477, 0.119411", \
          "0.0384075, 0.0609528, 0.124144" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.00604186, 0.00620566, 0.00643053", \
          "0.00577838, 0.00587571, 0.00608896", \
          "0.00556318, 0.0056539, 0.00582516" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0154542, 0.0155884, 0.0158095", \
          "0.0151732, 0.0152998, 0.0155107", \
          "0.0151321, 0.0151905, 0.0153583" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00686339, 0.00702341, 0.00723075", \
          "0.00661833, 0.00676858, 0.00696418", \
          "0.00664358, 0.00671151, 0.00685869" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0145672, 0.0147022, 0.0149208", \
          "0.0143513, 0.0144754, 0.0146811", \
          "0.0144769, 0.0145167, 0.0146683" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00739403, 0.00755643, 0.0077694", \
          "0.0071679, 0.00731613, 0.00751539", \
          "0.00708535, 0.00715193, 0.00730108" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0134471, 0.0135846, 0.013931", \
          "0.0132347, 0.0133603, 0.0136914", \
          "0.0132341, 0.0132709, 0.0136178" \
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
          "0.247538, 0.270579, 0.333619", \
          "0.283269, 0.306311, 0.369322", \
          "0.397689, 0.420882, 0.483914" \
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
          "0.201684, 0.22609, 0.284275", \
          "0.237971, 0.262375, 0.320559", \
          "0.352973, 0.377376, 0.435621" \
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
          "0.0204474, 0.0205375, 0.0206434", \
          "0.020177, 0.020265, 0.0203709", \
          "0.0199847, 0.0200804, 0.0201878" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0197806, 0.019915, 0.0200687", \
          "0.0195136, 0.0196463, 0.0197988", \
          "0.0192408, 0.0193621, 0.0195123" \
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
          "0.24722, 0.270284, 0.333337", \
          "0.282949, 0.306015, 0.369039", \
          "0.397369, 0.420576, 0.483635" \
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
          "0.201109, 0.225537, 0.283724", \
          "0.237402, 0.261828, 0.320014", \
          "0.352417, 0.376838, 0.435088" \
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
          "0.0204068, 0.0205002, 0.0206106", \
          "0.020136, 0.0202277, 0.0203382", \
          "0.0199439, 0.0200428, 0.0201556" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0196322, 0.019766, 0.0199214", \
          "0.0193652, 0.0194975, 0.0196515", \
          "0.0190945, 0.0192152, 0.0193648" \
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
          "0.23314, 0.289729, 0.443609", \
          "0.26943, 0.326024, 0.479896", \
          "0.3844, 0.441142, 0.594984" \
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
          "0.276523, 0.331879, 0.494474", \
          "0.312291, 0.367574, 0.530192", \
          "0.426776, 0.48211, 0.644749" \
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
          "0.0197808, 0.0199151, 0.0200683", \
          "0.0195137, 0.0196465, 0.0197985", \
          "0.0192408, 0.019362, 0.0195115" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0204478, 0.0205383, 0.0206447", \
          "0.0201773, 0.0202658, 0.0203722", \
          "0.019985, 0.020081, 0.0201888" \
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
          "0.231683, 0.288542, 0.442448", \
          "0.267944, 0.324842, 0.47874", \
          "0.383045, 0.439958, 0.593849" \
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
          "0.275468, 0.330934, 0.493605", \
          "0.311242, 0.366629, 0.529324", \
          "0.425609, 0.481193, 0.643878" \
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
          "0.0196324, 0.0197662, 0.0199208", \
          "0.0193653, 0.0194976, 0.0196509", \
          "0.0190945, 0.019215, 0.0193637" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0204072, 0.020501, 0.020612", \
          "0.0201363, 0.0202285, 0.0203396", \
          "0.0199442, 0.0200433, 0.0201568" \
          );
        }
      }
    }
  }
}
