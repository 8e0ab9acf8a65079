library (isofeed_ss_vrefhalf) {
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
      capacitance : 0.00535885;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00295832;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00186327;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00448455;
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
          "0.216912, 0.35947, 0.805168", \
          "0.194343, 0.335756, 0.780902", \
          "0.134584, 0.274109, 0.705283" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.119002, 0.207463, 0.485352", \
          "0.12918, 0.212272, 0.485118", \
          "0.165529, 0.240673, 0.501442" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.353092, 0.568121, 1.22543", \
          "0.385667, 0.599107, 1.25523", \
          "0.548686, 0.745431, 1.37696" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.205536, 0.347131, 0.777509", \
          "0.204661, 0.346233, 0.776669", \
          "0.273536, 0.385544, 0.77897" \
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
          "0.21839, 0.36098, 0.806772", \
          "0.195715, 0.337192, 0.78247", \
          "0.13572, 0.275967, 0.706779" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.118955, 0.207399, 0.485337", \
          "0.129537, 0.212265, 0.48509", \
          "0.165772, 0.241276, 0.50219" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.352615, 0.567773, 1.22514", \
          "0.385781, 0.599229, 1.25536", \
          "0.549511, 0.746148, 1.37753" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.205508, 0.347131, 0.77744", \
          "0.204726, 0.346298, 0.776632", \
          "0.273911, 0.385868, 0.779058" \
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
          "0.185096, 0.316064, 0.727557", \
          "0.156964, 0.286527, 0.69726", \
          "0.0686837, 0.1887, 0.590097" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.107179, 0.188097, 0.441772", \
          "0.116844, 0.193738, 0.441677", \
          "0.174522, 0.234861, 0.460358" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.338536, 0.552471, 1.20933", \
          "0.374734, 0.586333, 1.2409", \
          "0.552904, 0.746827, 1.37312" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.204329, 0.346429, 0.777487", \
          "0.205596, 0.345698, 0.77671", \
          "0.283496, 0.392514, 0.779885" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0097524, 0.0097852, 0.00973427", \
          "0.0081413, 0.00816185, 0.00813121", \
          "0.0040765, 0.00370599, 0.00315484" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00583524, -0.00850709, -0.0167317", \
          "-0.00734873, -0.0100471, -0.0182569", \
          "-0.0133959, -0.0163807, -0.024807" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0098235, 0.00985945, 0.00981053", \
          "0.00820342, 0.00822872, 0.00820345", \
          "0.00413112, 0.00376357, 0.00321846" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00580172, -0.00847143, -0.0166927", \
          "-0.00734783, -0.0100449, -0.0182506", \
          "-0.0134204, -0.0164057, -0.0248301" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00756678, 0.00756984, 0.00752721", \
          "0.00567728, 0.00566117, 0.00560866", \
          "-0.000614938, -0.000864721, -0.00117998" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00479178, -0.00748655, -0.0157454", \
          "-0.00630829, -0.00903186, -0.017285", \
          "-0.0126, -0.0155693, -0.0240099" \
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
      capacitance : 0.00181403;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.0043188;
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
          "0.562164, 0.86157, 1.70416", \
          "0.598478, 0.897925, 1.7405", \
          "0.693674, 0.992997, 1.8355" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.148, 0.310767, 0.829242", \
          "0.147988, 0.310768, 0.829242", \
          "0.148018, 0.310828, 0.829239" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.299636, 0.431736, 0.805001", \
          "0.335188, 0.467243, 0.840405", \
          "0.417018, 0.549306, 0.922515" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.058202, 0.127345, 0.353748", \
          "0.0582772, 0.127358, 0.353757", \
          "0.058185, 0.127387, 0.353756" \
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
          "0.551196, 0.85063, 1.69317", \
          "0.587562, 0.886984, 1.72951", \
          "0.683061, 0.982366, 1.82486" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.147957, 0.310786, 0.829245", \
          "0.147946, 0.310793, 0.829247", \
          "0.148028, 0.31083, 0.829237" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.307332, 0.440086, 0.814185", \
          "0.342678, 0.475494, 0.849502", \
          "0.424363, 0.557118, 0.931267" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0591171, 0.128403, 0.354986", \
          "0.0590367, 0.12846, 0.354989", \
          "0.0592668, 0.128475, 0.355014" \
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
          "0.4273, 0.726777, 1.5693", \
          "0.451411, 0.750614, 1.59307", \
          "0.606875, 0.904914, 1.74627" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.147986, 0.310744, 0.829224", \
          "0.148018, 0.31085, 0.829246", \
          "0.148331, 0.31166, 0.829473" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.236877, 0.369408, 0.743037", \
          "0.229732, 0.362098, 0.735381", \
          "0.218562, 0.361588, 0.737203" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0583226, 0.127593, 0.354368", \
          "0.057991, 0.12753, 0.353925", \
          "0.0732768, 0.143729, 0.36244" \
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
          "0.20304, 0.361708, 0.81963", \
          "0.232626, 0.390781, 0.848649", \
          "0.377772, 0.535207, 0.99246" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0680284, 0.152078, 0.432625", \
          "0.0679125, 0.152318, 0.432621", \
          "0.0775372, 0.155111, 0.432993" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.196132, 0.327548, 0.700699", \
          "0.188153, 0.319684, 0.693103", \
          "0.172339, 0.31416, 0.688315" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0566065, 0.126124, 0.353421", \
          "0.0562814, 0.125947, 0.35341", \
          "0.0776236, 0.14461, 0.359532" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00129383, -0.00130727, -0.0057126", \
          "-0.00290128, -0.00291471, -0.00800483", \
          "-0.00735638, -0.00736997, -0.015338" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0189606, 0.0190577, 0.0191302", \
          "0.0204715, 0.0205686, 0.0206413", \
          "0.0245385, 0.0246337, 0.0247069" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00148935, -0.00150316, -0.00567645", \
          "-0.0030978, -0.00311162, -0.00793735", \
          "-0.00756172, -0.0075758, -0.0151647" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0188789, 0.0189707, 0.0190446", \
          "0.0203814, 0.0204732, 0.0205472", \
          "0.0244254, 0.0245147, 0.0245895" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00252938, -0.00253666, -0.00476132", \
          "-0.00265001, -0.00266809, -0.0051027", \
          "-0.00375016, -0.00381878, -0.00909914" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00985752, 0.00997047, 0.0100431", \
          "0.00942976, 0.00952007, 0.00959763", \
          "0.00939491, 0.00942729, 0.0094954" \
          );
        }
      }
      internal_power () {
        related_pin : "CON";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00147716, 0.00163233, 0.00173271", \
          "0.00147231, 0.00159633, 0.00170464", \
          "0.00142313, 0.00146373, 0.00154311" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0143007, 0.0144066, 0.0144744", \
          "0.0136246, 0.0137133, 0.0137878", \
          "0.0132106, 0.0132477, 0.0128687" \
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
      capacitance : 0.00184241;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00434519;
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
          "0.300435, 0.382068, 0.633838", \
          "0.335456, 0.41683, 0.668397", \
          "0.418083, 0.500223, 0.751859" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0314399, 0.0749429, 0.229377", \
          "0.0317073, 0.0749312, 0.229393", \
          "0.0318736, 0.0749994, 0.229378" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.605487, 0.727708, 1.09433", \
          "0.641989, 0.764222, 1.1308", \
          "0.765408, 0.887546, 1.25435" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0638008, 0.12274, 0.346195", \
          "0.0637963, 0.12274, 0.346158", \
          "0.0638119, 0.122639, 0.346209" \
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
          "0.298499, 0.379856, 0.631403", \
          "0.332805, 0.414204, 0.665699", \
          "0.413062, 0.494459, 0.745947" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0317532, 0.0749109, 0.22939", \
          "0.0320488, 0.074963, 0.229372", \
          "0.0322385, 0.0750715, 0.2294" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.599838, 0.722077, 1.08888", \
          "0.636579, 0.758836, 1.12563", \
          "0.762532, 0.884728, 1.25133" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0638504, 0.122633, 0.346202", \
          "0.0638516, 0.122635, 0.346197", \
          "0.0638105, 0.12274, 0.346166" \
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
          "0.277439, 0.358787, 0.610298", \
          "0.270084, 0.351897, 0.603441", \
          "0.259071, 0.34067, 0.592352" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0319443, 0.0749613, 0.229393", \
          "0.0319472, 0.0748115, 0.229322", \
          "0.0349134, 0.0765573, 0.22981" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.49191, 0.614581, 0.98119", \
          "0.516307, 0.638494, 1.00534", \
          "0.671665, 0.793924, 1.16051" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0638137, 0.122659, 0.346215", \
          "0.0638393, 0.122625, 0.346216", \
          "0.0638188, 0.122759, 0.346204" \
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
          "0.236747, 0.318092, 0.569582", \
          "0.227744, 0.309692, 0.561381", \
          "0.210899, 0.293075, 0.544584" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0316894, 0.0748065, 0.229324", \
          "0.031298, 0.0747703, 0.229322", \
          "0.0354837, 0.0767128, 0.229784" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.266466, 0.385083, 0.753062", \
          "0.292604, 0.411231, 0.779197", \
          "0.442368, 0.560639, 0.928523" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0414896, 0.10855, 0.341477", \
          "0.0414003, 0.108522, 0.341469", \
          "0.042653, 0.108954, 0.341526" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0160648, 0.0161808, 0.0162512", \
          "0.0175981, 0.017714, 0.0177844", \
          "0.0216856, 0.0218014, 0.0218727" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00486825, 0.00494268, 0.00506104", \
          "0.00332641, 0.00340083, 0.00351942", \
          "-0.0023165, -0.00224211, -0.00212423" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0155757, 0.0156917, 0.0157621", \
          "0.0170797, 0.0171956, 0.017266", \
          "0.0210241, 0.0211394, 0.0212106" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00456271, 0.00463711, 0.0047555", \
          "0.00300774, 0.00308214, 0.00320057", \
          "-0.00264971, -0.00257534, -0.00245744" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0123125, 0.012429, 0.0124994", \
          "0.0118203, 0.0119362, 0.0120064", \
          "0.0117624, 0.0118672, 0.0119448" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.000306672, -0.000232215, -0.000113559", \
          "-0.00042799, -0.000353534, -0.000235026", \
          "-0.00153704, -0.00146308, -0.00134636" \
          );
        }
      }
      internal_power () {
        related_pin : "CO";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0192706, 0.0193885, 0.0194575", \
          "0.0186968, 0.0188138, 0.0188828", \
          "0.0182136, 0.0183152, 0.0183942" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00592227, 0.00605702, 0.0061724", \
          "0.00570927, 0.00584403, 0.00595843", \
          "0.00581668, 0.00592829, 0.00604439" \
          );
        }
      }
    }
  }
}
