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
      capacitance : 0.00534981;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.0029585;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00294052;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00455394;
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
          "0.218563, 0.361076, 0.806996", \
          "0.195983, 0.337406, 0.782764", \
          "0.13626, 0.275918, 0.707126" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.120024, 0.208472, 0.486478", \
          "0.130128, 0.213244, 0.486236", \
          "0.166377, 0.241649, 0.502552" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.367627, 0.581629, 1.24616", \
          "0.399809, 0.612847, 1.2809", \
          "0.561262, 0.757708, 1.4112" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.215546, 0.35753, 0.790956", \
          "0.214409, 0.356765, 0.792461", \
          "0.281143, 0.394537, 0.798799" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.220004, 0.362653, 0.808588", \
          "0.197319, 0.338869, 0.78432", \
          "0.137375, 0.277753, 0.708622" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.119956, 0.208488, 0.48647", \
          "0.130461, 0.213293, 0.486239", \
          "0.166612, 0.242245, 0.503292" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.368465, 0.582694, 1.24738", \
          "0.400537, 0.613717, 1.282", \
          "0.562117, 0.758529, 1.41211" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.215675, 0.357686, 0.791097", \
          "0.214521, 0.35695, 0.79262", \
          "0.281369, 0.394759, 0.798928" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.186671, 0.317604, 0.728441", \
          "0.158398, 0.288031, 0.698107", \
          "0.0700204, 0.190228, 0.590595" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.10813, 0.18904, 0.443585", \
          "0.117807, 0.194718, 0.443552", \
          "0.175209, 0.235645, 0.46317" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.352775, 0.565587, 1.22904", \
          "0.387739, 0.598643, 1.26448", \
          "0.564375, 0.757913, 1.40548" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.214515, 0.357014, 0.790966", \
          "0.21517, 0.356192, 0.792428", \
          "0.2924, 0.402536, 0.799948" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.245027, 0.39825, 0.878131", \
          "0.281749, 0.43516, 0.915468", \
          "0.422599, 0.575732, 1.05563" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.141835, 0.238125, 0.539778", \
          "0.141851, 0.238146, 0.539805", \
          "0.177968, 0.25425, 0.539858" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0872903, 0.133186, 0.279485", \
          "0.126394, 0.172572, 0.318182", \
          "0.254897, 0.315047, 0.464209" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0508746, 0.0820558, 0.178714", \
          "0.0622542, 0.0866601, 0.178743", \
          "0.144724, 0.164265, 0.221969" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.0100339, 0.010081, 0.0101048", \
          "0.00857895, 0.00860862, 0.0086509", \
          "0.0045385, 0.00417746, 0.00368522" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00576308, -0.00841973, -0.0167257", \
          "-0.00772364, -0.0104136, -0.0187946", \
          "-0.0138109, -0.0167903, -0.0255932" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0105617, 0.0106118, 0.0106374", \
          "0.00910404, 0.00913834, 0.00918598", \
          "0.00505585, 0.00469774, 0.00421161" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00628188, -0.00893471, -0.0172364", \
          "-0.00825197, -0.0109388, -0.0193146", \
          "-0.0143383, -0.0173174, -0.0261179" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.008192, 0.0082047, 0.00820842", \
          "0.00644862, 0.00644028, 0.00643561", \
          "0.00017609, -6.63145e-05, -0.000348251" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.0051038, -0.0077864, -0.0161246", \
          "-0.00699112, -0.00971497, -0.018141", \
          "-0.0132178, -0.0161983, -0.0250389" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0114946, 0.0115197, 0.0115121", \
          "0.0114272, 0.0114644, 0.0115096", \
          "0.0114735, 0.0114757, 0.0115043" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000307296, 0.000314642, 0.000320061", \
          "0.000255594, 0.000279546, 0.00030215", \
          "0.000297267, 0.000290992, 0.000299828" \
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
      capacitance : 0.00253739;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00433529;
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
          "0.567509, 0.866853, 1.70935", \
          "0.603849, 0.903188, 1.74569", \
          "0.698643, 0.998082, 1.84067" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.148005, 0.310827, 0.829237", \
          "0.148015, 0.310827, 0.829235", \
          "0.147998, 0.310769, 0.82924" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.299654, 0.431765, 0.805038", \
          "0.335207, 0.467267, 0.840442", \
          "0.417035, 0.549333, 0.92255" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0582042, 0.12735, 0.353758", \
          "0.0582803, 0.127363, 0.353767", \
          "0.0581872, 0.127394, 0.353765" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.554643, 0.853969, 1.69649", \
          "0.590974, 0.890305, 1.73283", \
          "0.686255, 0.98563, 1.82811" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.148046, 0.310813, 0.829229", \
          "0.148044, 0.310808, 0.829231", \
          "0.147952, 0.310823, 0.829246" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.30147, 0.4348, 0.808706", \
          "0.337022, 0.470072, 0.84406", \
          "0.418395, 0.551785, 0.9257" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0588182, 0.128369, 0.354855", \
          "0.0589699, 0.128305, 0.354839", \
          "0.0589314, 0.128477, 0.354897" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.427318, 0.726799, 1.56932", \
          "0.45143, 0.750637, 1.59308", \
          "0.606892, 0.904935, 1.74629" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.147991, 0.31075, 0.829222", \
          "0.148023, 0.310856, 0.829245", \
          "0.148335, 0.311665, 0.829471" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.236891, 0.369424, 0.743056", \
          "0.229748, 0.362115, 0.735399", \
          "0.218576, 0.361605, 0.737221" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0583262, 0.127596, 0.35437", \
          "0.0579937, 0.127533, 0.353927", \
          "0.0732781, 0.143731, 0.362441" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.093267, 0.17651, 0.427419", \
          "0.131889, 0.215035, 0.466358", \
          "0.232852, 0.320585, 0.571727" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0283599, 0.0744984, 0.227472", \
          "0.0290585, 0.0749626, 0.227732", \
          "0.0461759, 0.0851072, 0.229071" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.261526, 0.394868, 0.770056", \
          "0.298514, 0.431816, 0.806826", \
          "0.441449, 0.573767, 0.948218" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0579922, 0.127477, 0.354909", \
          "0.0579935, 0.127495, 0.354913", \
          "0.0582563, 0.127659, 0.354916" \
          );
        }
      }
      timing () {
        related_pin : "CON";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.203046, 0.361718, 0.819642", \
          "0.232626, 0.390784, 0.848655", \
          "0.377772, 0.538407, 0.996692" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0680317, 0.152081, 0.432628", \
          "0.067914, 0.152321, 0.432624", \
          "0.0775363, 0.167874, 0.435994" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.196163, 0.327578, 0.700726", \
          "0.188149, 0.319706, 0.693121", \
          "0.172322, 0.314094, 0.688225" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0566553, 0.126134, 0.353419", \
          "0.05627, 0.125986, 0.353411", \
          "0.0776263, 0.144567, 0.359342" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "-0.000411864, -0.000433746, -0.00246554", \
          "-0.0023438, -0.00235724, -0.00299623", \
          "-0.00679478, -0.00680792, -0.0067579" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0183301, 0.0184531, 0.0185472", \
          "0.0199769, 0.0200887, 0.0201737", \
          "0.0240679, 0.0241646, 0.024239" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "-0.00112631, -0.00114716, -0.00304969", \
          "-0.00305999, -0.00307397, -0.00366868", \
          "-0.00751953, -0.0075334, -0.0074835" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0185231, 0.0186612, 0.0187894", \
          "0.0201765, 0.0202995, 0.020414", \
          "0.0242822, 0.0243833, 0.024477" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "-0.0019351, -0.00194378, -0.00291249", \
          "-0.00237703, -0.00239515, -0.0026564", \
          "-0.00347498, -0.00354356, -0.00353654" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00962811, 0.00977426, 0.00989036", \
          "0.00928843, 0.00939303, 0.00949022", \
          "0.00928098, 0.00931477, 0.0093845" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00472539, 0.00484762, 0.00486264", \
          "0.00460674, 0.00473916, 0.00479233", \
          "0.00456275, 0.00466099, 0.00475255" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0100967, 0.010265, 0.00916868", \
          "0.0100372, 0.0101908, 0.00907158", \
          "0.0100548, 0.0101557, 0.0089826" \
          );
        }
      }
      internal_power () {
        related_pin : "CON";
        rise_power (energy_3x3) {
          values ( \
          "0.00143463, 0.00158984, 0.001692", \
          "0.00109705, 0.00122107, 0.00133226", \
          "0.00105031, 0.00624433, 0.00633885" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0151299, 0.0152508, 0.0153463", \
          "0.014545, 0.0146448, 0.0147423", \
          "0.0141582, 0.0142011, 0.0142867" \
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
      capacitance : 0.00253577;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00436057;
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
          "0.300389, 0.381999, 0.633777", \
          "0.335404, 0.416774, 0.668333", \
          "0.418034, 0.500149, 0.75179" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0314283, 0.0749408, 0.229377", \
          "0.0317137, 0.0749263, 0.229392", \
          "0.0318515, 0.0749993, 0.229378" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.610184, 0.732513, 1.09925", \
          "0.646715, 0.769011, 1.13576", \
          "0.76997, 0.89242, 1.259" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0638541, 0.122638, 0.346176", \
          "0.0638529, 0.122637, 0.346173", \
          "0.0637655, 0.122712, 0.346211" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.303598, 0.385388, 0.636921", \
          "0.337657, 0.419579, 0.671266", \
          "0.418136, 0.500345, 0.751959" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0321603, 0.0749353, 0.229356", \
          "0.0317054, 0.0750234, 0.229394", \
          "0.0322121, 0.0751774, 0.229423" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.602876, 0.725388, 1.09195", \
          "0.639306, 0.761852, 1.12838", \
          "0.765432, 0.887571, 1.25435" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0637863, 0.1227, 0.346204", \
          "0.0637966, 0.122692, 0.346172", \
          "0.0638159, 0.122639, 0.346184" \
          );
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.277452, 0.3588, 0.610311", \
          "0.270102, 0.351911, 0.603455", \
          "0.259084, 0.340687, 0.592367" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0319432, 0.0749612, 0.229393", \
          "0.0319494, 0.0748133, 0.229322", \
          "0.0349125, 0.0765563, 0.22981" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.491934, 0.614601, 0.981201", \
          "0.516323, 0.638515, 1.00536", \
          "0.671684, 0.793942, 1.16053" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.063814, 0.122661, 0.346207", \
          "0.0638406, 0.122626, 0.346216", \
          "0.0638207, 0.12276, 0.346204" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.301837, 0.384047, 0.635662", \
          "0.338988, 0.421065, 0.672658", \
          "0.482058, 0.56353, 0.815032" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0317903, 0.0748763, 0.229348", \
          "0.0318533, 0.0748555, 0.229339", \
          "0.0320588, 0.074943, 0.229363" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.148127, 0.266927, 0.634748", \
          "0.186087, 0.304989, 0.672914", \
          "0.2878, 0.406133, 0.774415" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0316185, 0.104279, 0.339702", \
          "0.0314709, 0.104257, 0.339722", \
          "0.0335614, 0.104656, 0.339759" \
          );
        }
      }
      timing () {
        related_pin : "CO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.236729, 0.318075, 0.569564", \
          "0.227743, 0.30969, 0.56138", \
          "0.210922, 0.293095, 0.544603" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0316916, 0.0748072, 0.229324", \
          "0.0312909, 0.074768, 0.229322", \
          "0.0354965, 0.0767134, 0.229788" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.270242, 0.389183, 0.75723", \
          "0.296462, 0.415338, 0.783343", \
          "0.446605, 0.56518, 0.933079" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0414733, 0.108513, 0.341492", \
          "0.0414771, 0.108514, 0.341474", \
          "0.0428128, 0.108955, 0.341521" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.015421, 0.0155601, 0.01565", \
          "0.017053, 0.0171821, 0.0172636", \
          "0.021168, 0.0212852, 0.0213576" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00573876, 0.00583218, 0.00595289", \
          "0.00391367, 0.00399085, 0.00410993", \
          "-0.0017536, -0.0016792, -0.00156075" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.015875, 0.0160305, 0.0161537", \
          "0.0174999, 0.017642, 0.0177526", \
          "0.0215619, 0.0216859, 0.0217784" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00488947, 0.00498168, 0.00510181", \
          "0.00306094, 0.00313791, 0.00325696", \
          "-0.00262482, -0.00255045, -0.00243203" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (energy_3x3) {
          values ( \
          "0.0120254, 0.0121753, 0.0122895", \
          "0.0116833, 0.0118136, 0.0119035", \
          "0.0116528, 0.0117591, 0.0118382" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000280752, 0.000361627, 0.000480888", \
          "-0.000159838, -8.45184e-05, 3.41188e-05", \
          "-0.00126625, -0.00119229, -0.00107535" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0124835, 0.012635, 0.0127508", \
          "0.0124244, 0.0125643, 0.0126691", \
          "0.0124374, 0.0125606, 0.0126483" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00712687, 0.00728322, 0.00731", \
          "0.00699417, 0.00714768, 0.00718451", \
          "0.00688392, 0.00702786, 0.00710527" \
          );
        }
      }
      internal_power () {
        related_pin : "CO";
        rise_power (energy_3x3) {
          values ( \
          "0.0200299, 0.0201625, 0.0202591", \
          "0.0195124, 0.0196405, 0.0197323", \
          "0.019056, 0.0191633, 0.0192562" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00546306, 0.00559515, 0.00571236", \
          "0.00490057, 0.00503275, 0.00514904", \
          "0.0050105, 0.00511986, 0.00523685" \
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
