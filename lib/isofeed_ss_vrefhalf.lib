library (isofeed_ss_vrefhalf) {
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
    cell_leakage_power : 1.52374e+07;
    leakage_power () {
      value : 258.712;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 442.842;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 562.984;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 3.03002e+07;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 562.984;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 3.03002e+07;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 3.0585e+07;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 3.07116e+07;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00507155;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00526344;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00318081;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00189567;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00406132;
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
          "0.27713, 0.408437, 0.814977", \
          "0.252299, 0.38414, 0.793736", \
          "0.182504, 0.322177, 0.731875" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.275659, 0.458973, 1.03776", \
          "0.275028, 0.458228, 1.03766", \
          "0.300987, 0.477577, 1.04461" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.118203, 0.185866, 0.395572", \
          "0.148797, 0.21604, 0.425915", \
          "0.275527, 0.343943, 0.545096" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.160281, 0.262232, 0.581562", \
          "0.159671, 0.26176, 0.581376", \
          "0.212091, 0.289742, 0.583199" \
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
          "0.280572, 0.411985, 0.818522", \
          "0.255502, 0.387499, 0.797053", \
          "0.184415, 0.32517, 0.734813" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.275693, 0.458937, 1.03766", \
          "0.27506, 0.45822, 1.0376", \
          "0.302738, 0.478849, 1.04473" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.117176, 0.184914, 0.396704", \
          "0.148446, 0.215764, 0.427568", \
          "0.275923, 0.34439, 0.547037" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.160215, 0.262152, 0.580173", \
          "0.159651, 0.26171, 0.58013", \
          "0.212624, 0.290038, 0.581978" \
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
          "0.229853, 0.360029, 0.76227", \
          "0.205631, 0.335715, 0.738447", \
          "0.125217, 0.255332, 0.654358" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.258193, 0.440706, 1.00673", \
          "0.258019, 0.440557, 1.00703", \
          "0.285298, 0.457954, 1.01441" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0993715, 0.165957, 0.376754", \
          "0.132839, 0.198234, 0.408012", \
          "0.273776, 0.338339, 0.53523" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.159428, 0.261719, 0.579925", \
          "0.159491, 0.261158, 0.57985", \
          "0.228026, 0.298964, 0.582831" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00407063, 0.0040052, 0.00166604", \
          "0.00403955, 0.0039845, 0.00175965", \
          "0.00453053, 0.00404666, 0.002021" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0015857, 0.00265051, 0.0057507", \
          "0.00153857, 0.0025811, 0.00570072", \
          "0.00296789, 0.00369502, 0.00618311" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00407012, 0.00400478, 0.00164931", \
          "0.00403939, 0.00398433, 0.00174477", \
          "0.00453744, 0.00403726, 0.00200931" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0016257, 0.00269553, 0.0058354", \
          "0.00157161, 0.00261934, 0.00577213", \
          "0.003005, 0.00373261, 0.00622336" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0038326, 0.00380127, 0.00188677", \
          "0.00382592, 0.00379737, 0.00197597", \
          "0.0043185, 0.00397896, 0.00226108" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00165655, 0.00264725, 0.00572402", \
          "0.00175954, 0.00268456, 0.00572312", \
          "0.00372553, 0.00426391, 0.00646742" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_even) {
    area : 27.2160;
    cell_leakage_power : 1.26022e+07;
    leakage_power () {
      value : 196384;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 2.49602e+07;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 2.49605e+07;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 280503;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 2.49605e+07;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 280504;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 549932;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 2.46292e+07;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00300282;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00322656;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00590035;
    }
    pin (MAJN) {
      direction : input;
      capacitance : 0.00156429;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00186753;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00345431;
    }
    pin (VREF) {
      direction : input;
    }
    pin (S) {
      direction : output;
      function : "((A&B&CI)|(MAJN&(A|B|CI)))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.31504, 0.427593, 0.661594", \
          "0.346691, 0.459226, 0.693223", \
          "0.468798, 0.580984, 0.814928" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.101166, 0.188206, 0.450931", \
          "0.101344, 0.188292, 0.450977", \
          "0.101589, 0.188727, 0.451114" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.311391, 0.410115, 0.610192", \
          "0.286963, 0.385653, 0.585715", \
          "0.294037, 0.394098, 0.593967" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0870174, 0.160369, 0.375994", \
          "0.0870216, 0.160405, 0.376022", \
          "0.090979, 0.162527, 0.376344" \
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
          "0.309408, 0.421965, 0.655958", \
          "0.340618, 0.453142, 0.687132", \
          "0.479232, 0.591362, 0.825243" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.101341, 0.188268, 0.450971", \
          "0.101205, 0.188267, 0.450958", \
          "0.101491, 0.188725, 0.451128" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.326101, 0.425489, 0.626473", \
          "0.302862, 0.402227, 0.603195", \
          "0.29572, 0.396223, 0.597203" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.087929, 0.161293, 0.377443", \
          "0.0880655, 0.161447, 0.377479", \
          "0.0915896, 0.163416, 0.378107" \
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
          "0.303999, 0.416571, 0.650588", \
          "0.321566, 0.434044, 0.668015", \
          "0.438266, 0.550158, 0.783872" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.101201, 0.188225, 0.450938", \
          "0.101166, 0.188275, 0.45096", \
          "0.102643, 0.189542, 0.451403" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.357377, 0.456604, 0.657428", \
          "0.348045, 0.44696, 0.647426", \
          "0.362101, 0.462833, 0.663694" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0875771, 0.160963, 0.376966", \
          "0.0872239, 0.160724, 0.376605", \
          "0.0931299, 0.163696, 0.377363" \
          );
        }
      }
      timing () {
        related_pin : "MAJN";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.194436, 0.280511, 0.460159", \
          "0.217766, 0.303718, 0.483523", \
          "0.330501, 0.418335, 0.598554" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0734759, 0.138657, 0.348405", \
          "0.0735568, 0.139037, 0.348612", \
          "0.0831178, 0.142827, 0.34943" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.287064, 0.384739, 0.585338", \
          "0.280866, 0.37929, 0.580047", \
          "0.29572, 0.396223, 0.597203" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0851448, 0.158472, 0.377449", \
          "0.0852035, 0.160737, 0.37742", \
          "0.0915896, 0.163416, 0.378107" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00763332, 0.0104239, 0.0162296", \
          "0.00766534, 0.0104546, 0.0162594", \
          "0.00862352, 0.0113787, 0.01717" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00249421, 0.00154661, 0.000920926", \
          "0.00249488, 0.00154714, 0.000921147", \
          "0.0024576, 0.00150717, 0.000898314" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00768684, 0.0104786, 0.0162857", \
          "0.00773967, 0.0105291, 0.0163351", \
          "0.00896319, 0.0117155, 0.0175024" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00257741, 0.00161424, 0.000965593", \
          "0.00257835, 0.00161395, 0.000964143", \
          "0.00255536, 0.00158965, 0.00094973" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00750799, 0.0102723, 0.0160208", \
          "0.00775561, 0.0105111, 0.0162536", \
          "0.0105859, 0.0132724, 0.0189705" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00255182, 0.00159372, 0.000952336", \
          "0.0025291, 0.00157733, 0.00094319", \
          "0.00258512, 0.0015859, 0.000931383" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00705261, 0.00930102, 0.0138427", \
          "0.00740549, 0.00963345, 0.0141799", \
          "0.0105365, 0.0127309, 0.017263" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00239042, 0.00148088, 0.000947995", \
          "0.00239031, 0.00157402, 0.000948072", \
          "0.00255536, 0.00158965, 0.00094973" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_odd) {
    area : 27.2160;
    cell_leakage_power : 1.26024e+07;
    leakage_power () {
      value : 196436;
      when : "!AN&!BN&!CIN";
    }
    leakage_power () {
      value : 2.49606e+07;
      when : "!AN&!BN&CIN";
    }
    leakage_power () {
      value : 2.49609e+07;
      when : "!AN&BN&!CIN";
    }
    leakage_power () {
      value : 280555;
      when : "!AN&BN&CIN";
    }
    leakage_power () {
      value : 2.49609e+07;
      when : "AN&!BN&!CIN";
    }
    leakage_power () {
      value : 280556;
      when : "AN&!BN&CIN";
    }
    leakage_power () {
      value : 549983;
      when : "AN&BN&!CIN";
    }
    leakage_power () {
      value : 2.46296e+07;
      when : "AN&BN&CIN";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00300241;
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00322608;
    }
    pin (CIN) {
      direction : input;
      capacitance : 0.00589863;
    }
    pin (MAJN) {
      direction : input;
      capacitance : 0.00156429;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00186696;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00345426;
    }
    pin (VREF) {
      direction : input;
    }
    pin (S) {
      direction : output;
      function : "!((AN&BN&CIN)|(MAJN&(AN|BN|CIN)))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.380855, 0.42568, 0.537605", \
          "0.356408, 0.401266, 0.513187", \
          "0.3646, 0.409733, 0.521676" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0389101, 0.0791613, 0.230573", \
          "0.0391056, 0.0791866, 0.230564", \
          "0.039777, 0.0794357, 0.230593" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.410535, 0.47422, 0.649745", \
          "0.442146, 0.505854, 0.681385", \
          "0.564159, 0.627871, 0.803406" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0474431, 0.111265, 0.342239", \
          "0.0474488, 0.111421, 0.342191", \
          "0.0473101, 0.11138, 0.342198" \
          );
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.395891, 0.440839, 0.552789", \
          "0.372685, 0.417644, 0.529605", \
          "0.366545, 0.411729, 0.523687" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0393798, 0.0790922, 0.230553", \
          "0.0394181, 0.0791215, 0.230569", \
          "0.0397773, 0.0795523, 0.230657" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.404881, 0.468585, 0.644111", \
          "0.436076, 0.499778, 0.675312", \
          "0.574562, 0.63827, 0.813807" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0475214, 0.111423, 0.342182", \
          "0.047263, 0.111255, 0.342215", \
          "0.0473067, 0.111359, 0.342197" \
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
          "0.427039, 0.47196, 0.583915", \
          "0.417622, 0.462477, 0.574397", \
          "0.433119, 0.478316, 0.590297" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0393941, 0.0791628, 0.230567", \
          "0.038953, 0.0791965, 0.230575", \
          "0.0400507, 0.0794745, 0.230619" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.399474, 0.463176, 0.638709", \
          "0.41703, 0.480718, 0.656244", \
          "0.533647, 0.597373, 0.772886" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0472609, 0.11125, 0.342222", \
          "0.047416, 0.111264, 0.342198", \
          "0.0473804, 0.111435, 0.342156" \
          );
        }
      }
      timing () {
        related_pin : "MAJN";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.355843, 0.400489, 0.512403", \
          "0.349863, 0.394703, 0.506632", \
          "0.366545, 0.411729, 0.523687" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0387764, 0.0786966, 0.230462", \
          "0.0386713, 0.079008, 0.230569", \
          "0.0397773, 0.0795523, 0.230657" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.272936, 0.333845, 0.509227", \
          "0.296233, 0.357176, 0.532567", \
          "0.4112, 0.472163, 0.647523" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0394598, 0.107584, 0.340947", \
          "0.0398258, 0.107701, 0.340914", \
          "0.0404546, 0.107866, 0.34098" \
          );
        }
      }
      internal_power () {
        related_pin : "AN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00243457, 0.00163853, 0.000938833", \
          "0.00243699, 0.00163901, 0.000938822", \
          "0.00240736, 0.00160243, 0.000909221" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0121985, 0.0138561, 0.0182457", \
          "0.0122294, 0.0138877, 0.0182773", \
          "0.0131809, 0.0148386, 0.0192275" \
          );
        }
      }
      internal_power () {
        related_pin : "BN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.002513, 0.00171083, 0.000995192", \
          "0.00251307, 0.00171028, 0.000993738", \
          "0.00249478, 0.00168435, 0.000974337" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0122524, 0.0139111, 0.0183023", \
          "0.0123047, 0.0139633, 0.0183546", \
          "0.0135205, 0.0151788, 0.0195693" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00249039, 0.00168984, 0.000977977", \
          "0.00246754, 0.00166982, 0.000965089", \
          "0.00249852, 0.00168347, 0.000959093" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0120484, 0.0136903, 0.0180357", \
          "0.0122952, 0.0139368, 0.0182819", \
          "0.0151126, 0.0167531, 0.0210958" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0023534, 0.00157456, 0.000902186", \
          "0.00246152, 0.0016692, 0.000970692", \
          "0.00249478, 0.00168435, 0.000974337" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0112671, 0.0129014, 0.0173427", \
          "0.0116164, 0.0132514, 0.0176926", \
          "0.014777, 0.0164007, 0.0208415" \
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
          "0.0123752, 0.0124984, 0.012677", \
          "0.0122931, 0.0123071, 0.0124803", \
          "0.0121288, 0.0121167, 0.0122687" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00507365, 0.00521228, 0.00532877", \
          "0.00486799, 0.00500452, 0.005106", \
          "0.00464372, 0.00475238, 0.00490408" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0115575, 0.0116791, 0.0118383", \
          "0.0114389, 0.0115572, 0.0117154", \
          "0.011432, 0.0115177, 0.0116618" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00542385, 0.00556455, 0.00573791", \
          "0.00529, 0.00542804, 0.00560046", \
          "0.00502395, 0.00512919, 0.00528434" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0109361, 0.0110547, 0.011212", \
          "0.0107967, 0.0109093, 0.0110638", \
          "0.010652, 0.0107216, 0.0108551" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00631071, 0.00645197, 0.00662748", \
          "0.0061799, 0.00631311, 0.00648195", \
          "0.0059853, 0.00607396, 0.006218" \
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
          "0.00507155, 0.00521069, 0.00538837", \
          "0.00486612, 0.00500305, 0.00517679", \
          "0.00464251, 0.00475138, 0.00490346" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0123715, 0.0124956, 0.0126753", \
          "0.0121845, 0.0123049, 0.0124789", \
          "0.0120218, 0.0121152, 0.0122677" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00564551, 0.00578302, 0.00594748", \
          "0.00550759, 0.0054259, 0.0055993", \
          "0.00535828, 0.00545664, 0.00559391" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0116682, 0.0117926, 0.0119692", \
          "0.0115277, 0.0116471, 0.0118174", \
          "0.0114303, 0.0115164, 0.0116609" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00607227, 0.0062115, 0.00638024", \
          "0.00595851, 0.0060925, 0.00625538", \
          "0.00574282, 0.00583749, 0.00597692" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0108271, 0.0109516, 0.0112113", \
          "0.0106956, 0.0108155, 0.0110631", \
          "0.0105269, 0.0106081, 0.0108546" \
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
          "0.0165783, 0.0166546, 0.0167368", \
          "0.0164464, 0.0165219, 0.0166036", \
          "0.0161415, 0.0162167, 0.016298" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.016062, 0.0161721, 0.0162923", \
          "0.0159349, 0.016044, 0.0161633", \
          "0.0156012, 0.0157043, 0.01582" \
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
          "0.0165446, 0.0166246, 0.0167126", \
          "0.016413, 0.0164919, 0.0165803", \
          "0.0161084, 0.0161869, 0.0162802" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0159413, 0.016051, 0.0161703", \
          "0.0158143, 0.0159229, 0.0160405", \
          "0.0154806, 0.0155835, 0.0156919" \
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
          "0.0160621, 0.0161719, 0.0162909", \
          "0.0159349, 0.0160438, 0.0161618", \
          "0.015601, 0.0157038, 0.015818" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0165788, 0.0166554, 0.0167381", \
          "0.0164468, 0.0165226, 0.0166048", \
          "0.0161418, 0.0162172, 0.0162989" \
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
          "0.0159413, 0.0160508, 0.0161676", \
          "0.0158142, 0.0159226, 0.0160375", \
          "0.0154804, 0.015583, 0.0156876" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0165451, 0.0166254, 0.0167153", \
          "0.0164134, 0.0164927, 0.0165829", \
          "0.0161087, 0.0161874, 0.0162834" \
          );
        }
      }
    }
  }
}
