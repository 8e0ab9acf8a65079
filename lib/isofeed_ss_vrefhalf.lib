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
    cell_leakage_power : 3.10992e+07;
    leakage_power () {
      value : 205.814;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 389.948;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 510.093;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 6.0772e+07;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 510.093;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 6.0772e+07;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 6.3236e+07;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 6.40121e+07;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00524996;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00534981;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.0029585;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00226805;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00458116;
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
          "0.218631, 0.361148, 0.8069", \
          "0.196012, 0.337434, 0.78264", \
          "0.136251, 0.275891, 0.706962" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.120053, 0.208504, 0.486435", \
          "0.13014, 0.213256, 0.486181", \
          "0.166374, 0.241639, 0.502481" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.355768, 0.57071, 1.22781", \
          "0.388205, 0.601749, 1.25757", \
          "0.551046, 0.747866, 1.37919" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.207319, 0.34884, 0.779096", \
          "0.206394, 0.347958, 0.778249", \
          "0.274794, 0.386981, 0.780445" \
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
          "0.220069, 0.36273, 0.808493", \
          "0.197348, 0.338899, 0.784197", \
          "0.137367, 0.277727, 0.708452" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.119984, 0.208521, 0.486428", \
          "0.130473, 0.213305, 0.486185", \
          "0.166609, 0.242235, 0.503222" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.355302, 0.570366, 1.22752", \
          "0.388317, 0.601869, 1.2577", \
          "0.551856, 0.748585, 1.37977" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.207286, 0.348839, 0.779027", \
          "0.206459, 0.348023, 0.778212", \
          "0.275172, 0.387302, 0.78053" \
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
          "0.186723, 0.317659, 0.729153", \
          "0.158429, 0.288056, 0.698856", \
          "0.0700131, 0.190206, 0.5917" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.108152, 0.189063, 0.442739", \
          "0.117819, 0.19473, 0.442652", \
          "0.175206, 0.235636, 0.461256" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.341098, 0.555109, 1.2117", \
          "0.377257, 0.588905, 1.24328", \
          "0.555166, 0.749255, 1.37535" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.206095, 0.348154, 0.779085", \
          "0.207297, 0.347394, 0.778303", \
          "0.284753, 0.393917, 0.781367" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00984653, 0.00987879, 0.0098263", \
          "0.00823501, 0.00825545, 0.00822347", \
          "0.00416395, 0.00379596, 0.00324624" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00587338, -0.00854568, -0.0167664", \
          "-0.00738758, -0.0100858, -0.0182916", \
          "-0.0134395, -0.016422, -0.024841" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00991662, 0.00995194, 0.00990145", \
          "0.00829609, 0.00832125, 0.00829459", \
          "0.00421748, 0.00385246, 0.00330876" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.0058387, -0.00850888, -0.0167263", \
          "-0.00738556, -0.0100825, -0.0182842", \
          "-0.013463, -0.0164458, -0.024863" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0076453, 0.00764825, 0.00760481", \
          "0.00575541, 0.00573944, 0.00568636", \
          "-0.000540704, -0.000788501, -0.00110254" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00482998, -0.00752496, -0.0157799", \
          "-0.00634718, -0.00907043, -0.0173192", \
          "-0.0126428, -0.0156101, -0.0240434" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_even) {
    area : 39.9168;
    cell_leakage_power : 2.47968e+07;
    leakage_power () {
      value : 296724;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 4.95405e+07;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 4.95418e+07;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 427019;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 4.95418e+07;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 427025;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 837136;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 4.77627e+07;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00240617;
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
      capacitance : 0.00204398;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00435864;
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
          "0.562178, 0.861588, 1.70418", \
          "0.59849, 0.897942, 1.74052", \
          "0.693688, 0.993016, 1.83552" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.148006, 0.310775, 0.829245", \
          "0.147994, 0.310775, 0.829245", \
          "0.148023, 0.310835, 0.829242" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.29965, 0.431756, 0.80502", \
          "0.335203, 0.46726, 0.840424", \
          "0.417031, 0.549325, 0.922533" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0582033, 0.127347, 0.353749", \
          "0.0582792, 0.12736, 0.353758", \
          "0.0581863, 0.127391, 0.353756" \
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
          "0.552324, 0.851708, 1.69429", \
          "0.588638, 0.88806, 1.73063", \
          "0.684148, 0.983467, 1.82595" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.14801, 0.310781, 0.829244", \
          "0.147999, 0.31078, 0.829247", \
          "0.14801, 0.310843, 0.829246" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.307683, 0.440434, 0.814564", \
          "0.343059, 0.475857, 0.849891", \
          "0.424782, 0.557537, 0.931725" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0591425, 0.128394, 0.354987", \
          "0.0590834, 0.128459, 0.354993", \
          "0.0592893, 0.128459, 0.355014" \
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
          "0.42732, 0.726803, 1.56933", \
          "0.451432, 0.750641, 1.59309", \
          "0.606894, 0.904939, 1.7463" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.147992, 0.310751, 0.829227", \
          "0.148024, 0.310857, 0.829249", \
          "0.148336, 0.311667, 0.829476" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.23689, 0.369423, 0.743054", \
          "0.229748, 0.362114, 0.735397", \
          "0.218575, 0.361604, 0.737219" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.058326, 0.127595, 0.354369", \
          "0.0579936, 0.127533, 0.353926", \
          "0.073278, 0.143731, 0.36244" \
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
          "0.20306, 0.36173, 0.81965", \
          "0.232641, 0.390799, 0.848667", \
          "0.377782, 0.535221, 0.992475" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0680302, 0.152081, 0.432626", \
          "0.0679151, 0.152321, 0.432622", \
          "0.0775385, 0.155113, 0.432994" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.196145, 0.327563, 0.700714", \
          "0.188164, 0.3197, 0.693119", \
          "0.172355, 0.314176, 0.688331" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0566089, 0.126126, 0.353422", \
          "0.0562839, 0.12595, 0.353411", \
          "0.0776238, 0.144612, 0.359523" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00129501, -0.00130847, -0.00571419", \
          "-0.00290247, -0.00291594, -0.00800652", \
          "-0.00735761, -0.00737122, -0.0153399" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0189632, 0.0190603, 0.0191328", \
          "0.020474, 0.0205712, 0.0206438", \
          "0.0245411, 0.0246362, 0.0247095" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00141713, -0.0014311, -0.00562739", \
          "-0.00302558, -0.00303957, -0.00789158", \
          "-0.0074894, -0.00750364, -0.015131" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0188908, 0.0189825, 0.0190564", \
          "0.0203939, 0.0204855, 0.0205596", \
          "0.0244412, 0.0245303, 0.0246051" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00253108, -0.00253837, -0.00476335", \
          "-0.00265172, -0.00266983, -0.00510478", \
          "-0.00375194, -0.00382057, -0.0091016" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00986003, 0.00997296, 0.0100456", \
          "0.00943223, 0.00952253, 0.00960009", \
          "0.00939733, 0.0094297, 0.00949781" \
          );
        }
      }
      internal_power () {
        related_pin : "CON";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00147529, 0.00163045, 0.00173083", \
          "0.00147039, 0.00159441, 0.00170272", \
          "0.00142113, 0.00146172, 0.00154111" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0143032, 0.0144091, 0.0144769", \
          "0.0136271, 0.0137158, 0.0137903", \
          "0.013213, 0.0132501, 0.0129889" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_odd) {
    area : 39.9168;
    cell_leakage_power : 2.47971e+07;
    leakage_power () {
      value : 837193;
      when : "!A&!B&!CIN";
    }
    leakage_power () {
      value : 4.77631e+07;
      when : "!A&!B&CIN";
    }
    leakage_power () {
      value : 4.95422e+07;
      when : "!A&B&!CIN";
    }
    leakage_power () {
      value : 427077;
      when : "!A&B&CIN";
    }
    leakage_power () {
      value : 4.95422e+07;
      when : "A&!B&!CIN";
    }
    leakage_power () {
      value : 427071;
      when : "A&!B&CIN";
    }
    leakage_power () {
      value : 296771;
      when : "A&B&!CIN";
    }
    leakage_power () {
      value : 4.95409e+07;
      when : "A&B&CIN";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00241465;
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
      capacitance : 0.00207249;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00438502;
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
          "0.300446, 0.382085, 0.633854", \
          "0.335469, 0.416843, 0.668412", \
          "0.418093, 0.500238, 0.751872" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0314418, 0.074943, 0.229377", \
          "0.0317048, 0.0749319, 0.229393", \
          "0.0318775, 0.0749991, 0.229377" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.605513, 0.727732, 1.09435", \
          "0.642016, 0.764247, 1.13082", \
          "0.765435, 0.887574, 1.25438" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0638028, 0.122741, 0.346195", \
          "0.0637985, 0.122741, 0.346158", \
          "0.0638146, 0.122638, 0.346209" \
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
          "0.298779, 0.380151, 0.631717", \
          "0.333222, 0.414591, 0.666087", \
          "0.413989, 0.495348, 0.746848" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0316914, 0.0749229, 0.22939", \
          "0.0320289, 0.0749684, 0.229378", \
          "0.0321704, 0.0750657, 0.22941" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.600819, 0.723314, 1.09", \
          "0.637556, 0.760069, 1.12672", \
          "0.764004, 0.886144, 1.25282" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0638538, 0.122639, 0.346204", \
          "0.0638526, 0.122638, 0.346171", \
          "0.0637684, 0.122711, 0.346164" \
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
          "0.277452, 0.3588, 0.610311", \
          "0.270102, 0.351911, 0.603454", \
          "0.259083, 0.340686, 0.592366" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0319433, 0.0749612, 0.229393", \
          "0.0319493, 0.0748132, 0.229322", \
          "0.0349126, 0.0765563, 0.22981" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.491937, 0.614604, 0.981203", \
          "0.516325, 0.638518, 1.00537", \
          "0.671686, 0.793944, 1.16053" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0638142, 0.122661, 0.346207", \
          "0.0638409, 0.122626, 0.346216", \
          "0.0638211, 0.12276, 0.346204" \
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
          "0.236759, 0.318104, 0.569594", \
          "0.227753, 0.309706, 0.561394", \
          "0.210909, 0.293089, 0.544598" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0316888, 0.0748068, 0.229324", \
          "0.0313021, 0.0747701, 0.229322", \
          "0.0354866, 0.0767127, 0.229785" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.26648, 0.385098, 0.753076", \
          "0.292618, 0.411244, 0.77921", \
          "0.44238, 0.560651, 0.928535" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0414903, 0.10855, 0.341477", \
          "0.0414013, 0.108522, 0.341468", \
          "0.042654, 0.108955, 0.341526" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0160673, 0.0161833, 0.0162537", \
          "0.0176006, 0.0177165, 0.0177869", \
          "0.021688, 0.0218038, 0.0218752" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00486693, 0.00494135, 0.00505971", \
          "0.00332504, 0.00339945, 0.00351803", \
          "-0.00231812, -0.00224374, -0.00212585" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0155847, 0.0157007, 0.0157711", \
          "0.0170931, 0.017209, 0.0172794", \
          "0.0210622, 0.0211777, 0.0212489" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00463432, 0.00470871, 0.00482709", \
          "0.00307992, 0.00315431, 0.00327297", \
          "-0.00259749, -0.00252313, -0.00240524" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.012315, 0.0124314, 0.0125019", \
          "0.0118228, 0.0119387, 0.0120088", \
          "0.0117648, 0.0118697, 0.0119472" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00030841, -0.000233958, -0.000115295", \
          "-0.000429713, -0.000355261, -0.000236753", \
          "-0.00153882, -0.00146486, -0.00134814" \
          );
        }
      }
      internal_power () {
        related_pin : "CO";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0192732, 0.019391, 0.0194601", \
          "0.0186993, 0.0188163, 0.0188853", \
          "0.018216, 0.0183176, 0.0183966" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00592041, 0.00605517, 0.00617054", \
          "0.00570736, 0.00584212, 0.00595652", \
          "0.00581466, 0.00592627, 0.00604237" \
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
          "0.467347, 0.530789, 0.74677", \
          "0.504069, 0.567506, 0.783493", \
          "0.636748, 0.700234, 0.916128" \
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
          "0.387856, 0.446563, 0.623449", \
          "0.424986, 0.483701, 0.660598", \
          "0.559346, 0.61796, 0.795136" \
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
          "0.0329047, 0.0332654, 0.0334527", \
          "0.0328466, 0.0330132, 0.0331912", \
          "0.0322531, 0.0324088, 0.0325796" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.03305, 0.0416448, 0.0675681", \
          "0.033002, 0.0414033, 0.0673171", \
          "0.0323575, 0.040734, 0.0666382" \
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
          "0.466895, 0.5302, 0.746073", \
          "0.503617, 0.566917, 0.782796", \
          "0.636309, 0.699538, 0.915442" \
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
          "0.387233, 0.445503, 0.622297", \
          "0.424374, 0.482657, 0.659457", \
          "0.558721, 0.617043, 0.794078" \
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
          "0.0328442, 0.0332053, 0.0333991", \
          "0.0327793, 0.0329529, 0.0331376", \
          "0.0321855, 0.0323482, 0.0325257" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0328122, 0.0414029, 0.0673289", \
          "0.0327611, 0.0411614, 0.0670779", \
          "0.0321174, 0.0404934, 0.0663998" \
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
          "0.402172, 0.530138, 0.902284", \
          "0.439483, 0.567229, 0.939434", \
          "0.574536, 0.701903, 1.07401" \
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
          "0.470916, 0.588617, 0.944272", \
          "0.507624, 0.625335, 0.980996", \
          "0.640763, 0.757703, 1.1137" \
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
          "0.0318836, 0.0323136, 0.0325762", \
          "0.0318356, 0.0320721, 0.0323251", \
          "0.0311911, 0.0314028, 0.0316462" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0340711, 0.0425966, 0.0684446", \
          "0.034013, 0.0423444, 0.0681831", \
          "0.0334195, 0.04174, 0.0675716" \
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
          "0.399596, 0.527434, 0.899485", \
          "0.436646, 0.564562, 0.936607", \
          "0.571406, 0.698787, 1.07116" \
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
          "0.469038, 0.586504, 0.942063", \
          "0.50575, 0.623226, 0.978788", \
          "0.637807, 0.755767, 1.11157" \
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
          "0.0316458, 0.0320717, 0.0323369", \
          "0.0315947, 0.0318302, 0.0320859", \
          "0.030951, 0.0311622, 0.0314078" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0340106, 0.0425364, 0.068391", \
          "0.0339457, 0.042284, 0.0681295", \
          "0.0333519, 0.0416794, 0.0675176" \
          );
        }
      }
    }
  }
}
