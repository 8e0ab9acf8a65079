library (isofeed_tt_vref0) {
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
    cell_leakage_power : 3.03826e+07;
    leakage_power () {
      value : 75.9678;
      when : "!A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 27.8929;
      when : "!A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 103.594;
      when : "!A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 27.8929;
      when : "!A&!B&CI&CLK";
    }
    leakage_power () {
      value : 122.301;
      when : "!A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 27.8929;
      when : "!A&B&!CI&CLK";
    }
    leakage_power () {
      value : 1.18869e+08;
      when : "!A&B&CI&!CLK";
    }
    leakage_power () {
      value : 27.8929;
      when : "!A&B&CI&CLK";
    }
    leakage_power () {
      value : 122.301;
      when : "A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 27.8929;
      when : "A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 1.18869e+08;
      when : "A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 27.8929;
      when : "A&!B&CI&CLK";
    }
    leakage_power () {
      value : 1.23429e+08;
      when : "A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 27.8929;
      when : "A&B&!CI&CLK";
    }
    leakage_power () {
      value : 1.24955e+08;
      when : "A&B&CI&!CLK";
    }
    leakage_power () {
      value : 27.8929;
      when : "A&B&CI&CLK";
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
      capacitance : 0.00252169;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00459207;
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
          "0.138241, 0.230383, 0.518492", \
          "0.121266, 0.210845, 0.497643", \
          "0.0816867, 0.163647, 0.440601" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0761588, 0.133195, 0.311925", \
          "0.0872937, 0.139963, 0.312707", \
          "0.132245, 0.175391, 0.333753" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.20621, 0.324476, 0.688831", \
          "0.239613, 0.355656, 0.72184", \
          "0.408123, 0.507748, 0.855589" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.119334, 0.196852, 0.435129", \
          "0.124904, 0.197521, 0.436444", \
          "0.218953, 0.265954, 0.464201" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.139109, 0.231291, 0.519483", \
          "0.122195, 0.211776, 0.498587", \
          "0.0822423, 0.16443, 0.441631" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0762217, 0.133193, 0.311896", \
          "0.0877156, 0.140258, 0.312644", \
          "0.132326, 0.175577, 0.33441" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.206694, 0.325091, 0.689535", \
          "0.240076, 0.35615, 0.722465", \
          "0.408702, 0.508273, 0.856123" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.119402, 0.196959, 0.435187", \
          "0.124999, 0.197548, 0.436531", \
          "0.219174, 0.266123, 0.464316" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.119139, 0.204636, 0.472855", \
          "0.0957529, 0.177815, 0.444923", \
          "0.027942, 0.0979447, 0.352279" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0695725, 0.122218, 0.287973", \
          "0.0803562, 0.128817, 0.290123", \
          "0.152336, 0.187962, 0.318529" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.197067, 0.314499, 0.678325", \
          "0.235131, 0.349462, 0.713851", \
          "0.421239, 0.519287, 0.862756" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.118879, 0.196589, 0.435269", \
          "0.126978, 0.198111, 0.436458", \
          "0.231941, 0.277157, 0.468783" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.157285, 0.255786, 0.56437", \
          "0.192997, 0.29145, 0.600378", \
          "0.326089, 0.426204, 0.735113" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0904269, 0.15213, 0.345328", \
          "0.0914532, 0.152166, 0.345431", \
          "0.150201, 0.19305, 0.353917" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.056489, 0.0837284, 0.172216", \
          "0.0937157, 0.122097, 0.210184", \
          "0.192341, 0.24269, 0.350465" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0313952, 0.0495577, 0.107585", \
          "0.0497432, 0.0612597, 0.109642", \
          "0.12171, 0.138454, 0.178724" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.0120402, 0.0121079, 0.011741", \
          "0.00973983, 0.00970493, 0.00953795", \
          "0.00380976, 0.00310261, 0.00194941" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.0071203, -0.0101639, -0.019632", \
          "-0.0104823, -0.0136612, -0.0233072", \
          "-0.0206832, -0.0245048, -0.0352586" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0126883, 0.0127615, 0.0123958", \
          "0.0103833, 0.0103542, 0.0101948", \
          "0.00444555, 0.00374104, 0.00259432" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00776067, -0.0107985, -0.0202599", \
          "-0.0111332, -0.014309, -0.023948", \
          "-0.0213316, -0.0251533, -0.0359053" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00992877, 0.00993881, 0.0096899", \
          "0.00679589, 0.00675095, 0.0066184", \
          "-0.0041654, -0.00464771, -0.00533679" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00629805, -0.00938363, -0.0189056", \
          "-0.00972928, -0.0129588, -0.0226828", \
          "-0.0207556, -0.0245491, -0.0353242" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0137824, 0.013777, 0.0130825", \
          "0.0137429, 0.0137541, 0.013395", \
          "0.0140388, 0.0139754, 0.013866" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000367347, 0.000374839, 0.000380566", \
          "0.000346375, 0.000357164, 0.000369961", \
          "0.000686811, 0.000593649, 0.000498593" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_even) {
    area : 39.9168;
    cell_leakage_power : 2.42477e+07;
    leakage_power () {
      value : 222046;
      when : "!A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 205.256;
      when : "!A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 9.74495e+07;
      when : "!A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 205.256;
      when : "!A&!B&CI&CLK";
    }
    leakage_power () {
      value : 9.74501e+07;
      when : "!A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 243.204;
      when : "!A&B&!CI&CLK";
    }
    leakage_power () {
      value : 316925;
      when : "!A&B&CI&!CLK";
    }
    leakage_power () {
      value : 243.202;
      when : "!A&B&CI&CLK";
    }
    leakage_power () {
      value : 9.74501e+07;
      when : "A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 243.205;
      when : "A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 316951;
      when : "A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 243.194;
      when : "A&!B&CI&CLK";
    }
    leakage_power () {
      value : 627620;
      when : "A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 281.14;
      when : "A&B&!CI&CLK";
    }
    leakage_power () {
      value : 9.4128e+07;
      when : "A&B&CI&!CLK";
    }
    leakage_power () {
      value : 281.154;
      when : "A&B&CI&CLK";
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
      capacitance : 0.00239053;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00444454;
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
          "0.318927, 0.478141, 0.930507", \
          "0.351517, 0.510648, 0.963089", \
          "0.417659, 0.577022, 1.02947" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0769085, 0.163261, 0.439988", \
          "0.0768003, 0.163264, 0.439969", \
          "0.0769512, 0.163242, 0.439978" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.18889, 0.268442, 0.490085", \
          "0.219296, 0.298992, 0.520919", \
          "0.273669, 0.353367, 0.575046" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0359604, 0.0769949, 0.209699", \
          "0.036289, 0.0771034, 0.20978", \
          "0.0362992, 0.0770192, 0.209756" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.310406, 0.469711, 0.922106", \
          "0.343237, 0.502355, 0.954736", \
          "0.409802, 0.568995, 1.0215" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.07696, 0.16322, 0.439983", \
          "0.0768131, 0.163288, 0.439985", \
          "0.0769644, 0.163261, 0.439957" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.189662, 0.269636, 0.491704", \
          "0.220225, 0.300178, 0.522399", \
          "0.274027, 0.354027, 0.576103" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0363404, 0.0774601, 0.210289", \
          "0.0367153, 0.0776525, 0.210326", \
          "0.0368315, 0.0775753, 0.210301" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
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
          "0.0768097, 0.16332, 0.439977", \
          "0.0814402, 0.165565, 0.440492" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.146254, 0.225845, 0.447723", \
          "0.142819, 0.222193, 0.443929", \
          "0.13033, 0.223269, 0.453235" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0359803, 0.0771541, 0.209952", \
          "0.0369027, 0.0776218, 0.209888", \
          "0.0522645, 0.0962233, 0.225225" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.0611496, 0.115473, 0.278611", \
          "0.0960131, 0.150007, 0.313645", \
          "0.166597, 0.227145, 0.390122" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0190374, 0.0480744, 0.147224", \
          "0.0203355, 0.0489501, 0.147391", \
          "0.036888, 0.0618205, 0.149781" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.163866, 0.24389, 0.466588", \
          "0.198996, 0.279211, 0.502004", \
          "0.330232, 0.410272, 0.632477" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.036315, 0.0772367, 0.210013", \
          "0.0363979, 0.0772199, 0.210032", \
          "0.0403198, 0.0794478, 0.210303" \
          );
        }
      }
      timing () {
        related_pin : "CON";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.118717, 0.214213, 0.49219", \
          "0.15088, 0.246017, 0.524128", \
          "0.293392, 0.396933, 0.673926" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0398031, 0.0906702, 0.260438", \
          "0.0400594, 0.0909458, 0.260408", \
          "0.0820022, 0.115761, 0.265022" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.119578, 0.198677, 0.419935", \
          "0.11489, 0.193585, 0.414858", \
          "0.0894002, 0.18588, 0.414394" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.034874, 0.076089, 0.209001", \
          "0.0359256, 0.0764027, 0.209105", \
          "0.0571334, 0.102086, 0.225571" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "-0.000401575, -0.000715247, -0.00843956", \
          "-0.00360572, -0.00367436, -0.00746349", \
          "-0.00938559, -0.00943354, -0.00947165" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0229565, 0.0231299, 0.0233027", \
          "0.0259478, 0.0261019, 0.0262584", \
          "0.0317201, 0.0318403, 0.0319587" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "-0.00148162, -0.00174062, -0.00901075", \
          "-0.00470107, -0.00476641, -0.00829726", \
          "-0.0104942, -0.0105434, -0.0105746" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.02313, 0.023321, 0.0235307", \
          "0.0261098, 0.0262762, 0.0264648", \
          "0.0318898, 0.0320129, 0.0321511" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "-0.00229779, -0.00236168, -0.00621221", \
          "-0.0031488, -0.00321688, -0.00492874", \
          "-0.00499856, -0.00520956, -0.00539789" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0118916, 0.0120799, 0.0122641", \
          "0.0115904, 0.0117039, 0.0118524", \
          "0.0125457, 0.0125262, 0.0126022" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00616841, 0.00634405, 0.00637973", \
          "0.006041, 0.00620024, 0.0062947", \
          "0.00629397, 0.00636271, 0.00647538" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0106478, 0.010838, 0.011087", \
          "0.0105532, 0.0107245, 0.0109592", \
          "0.0125916, 0.0108656, 0.0110436" \
          );
        }
      }
      internal_power () {
        related_pin : "CON";
        rise_power (energy_3x3) {
          values ( \
          "0.0017748, 0.00195471, 0.00205396", \
          "0.00126365, 0.00137903, 0.00151057", \
          "0.00872009, 0.00863095, 0.00866027" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0186923, 0.0188343, 0.0189543", \
          "0.0179763, 0.0180705, 0.0181912", \
          "0.0182269, 0.0181906, 0.0182568" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_odd) {
    area : 39.9168;
    cell_leakage_power : 2.42477e+07;
    leakage_power () {
      value : 627672;
      when : "!A&!B&!CIN&!CLK";
    }
    leakage_power () {
      value : 366.863;
      when : "!A&!B&!CIN&CLK";
    }
    leakage_power () {
      value : 9.41281e+07;
      when : "!A&!B&CIN&!CLK";
    }
    leakage_power () {
      value : 366.878;
      when : "!A&!B&CIN&CLK";
    }
    leakage_power () {
      value : 9.74501e+07;
      when : "!A&B&!CIN&!CLK";
    }
    leakage_power () {
      value : 300.003;
      when : "!A&B&!CIN&CLK";
    }
    leakage_power () {
      value : 316974;
      when : "!A&B&CIN&!CLK";
    }
    leakage_power () {
      value : 299.992;
      when : "!A&B&CIN&CLK";
    }
    leakage_power () {
      value : 9.74501e+07;
      when : "A&!B&!CIN&!CLK";
    }
    leakage_power () {
      value : 300.001;
      when : "A&!B&!CIN&CLK";
    }
    leakage_power () {
      value : 316948;
      when : "A&!B&CIN&!CLK";
    }
    leakage_power () {
      value : 300;
      when : "A&!B&CIN&CLK";
    }
    leakage_power () {
      value : 222040;
      when : "A&B&!CIN&!CLK";
    }
    leakage_power () {
      value : 233.129;
      when : "A&B&!CIN&CLK";
    }
    leakage_power () {
      value : 9.74495e+07;
      when : "A&B&CIN&!CLK";
    }
    leakage_power () {
      value : 233.129;
      when : "A&B&CIN&CLK";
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
      capacitance : 0.00238985;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00446395;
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
          "0.189429, 0.24147, 0.405286", \
          "0.219486, 0.272447, 0.435786", \
          "0.280482, 0.332919, 0.496688" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0210841, 0.0486017, 0.148177", \
          "0.0216223, 0.0482055, 0.148165", \
          "0.0216728, 0.0486576, 0.14816" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.343739, 0.415924, 0.634085", \
          "0.378078, 0.450679, 0.668891", \
          "0.475833, 0.547652, 0.766134" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0350854, 0.0708883, 0.204135", \
          "0.0353162, 0.0708868, 0.204136", \
          "0.0350481, 0.0706899, 0.204116" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.190564, 0.243265, 0.406873", \
          "0.220974, 0.273471, 0.436746", \
          "0.278731, 0.330775, 0.494436" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0215948, 0.0485781, 0.148203", \
          "0.0216165, 0.0482156, 0.148153", \
          "0.021102, 0.0488761, 0.14825" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.339117, 0.410934, 0.629405", \
          "0.37414, 0.445927, 0.664238", \
          "0.475215, 0.547011, 0.765421" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0350221, 0.0706661, 0.204101", \
          "0.0351359, 0.0706138, 0.204121", \
          "0.0351198, 0.0705996, 0.204107" \
          );
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : non_unate;
        timing_type : combinational;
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
          "0.0351029, 0.0705322, 0.204119", \
          "0.035265, 0.0708153, 0.204146", \
          "0.0352893, 0.0708206, 0.204134" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.189482, 0.241533, 0.405369", \
          "0.225277, 0.27727, 0.440893", \
          "0.35576, 0.407883, 0.571615" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0211213, 0.0486123, 0.148182", \
          "0.0206188, 0.0485895, 0.148161", \
          "0.0216505, 0.0487955, 0.148209" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0942575, 0.164542, 0.383218", \
          "0.127987, 0.198694, 0.417734", \
          "0.199292, 0.269336, 0.488176" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0199628, 0.0619356, 0.201165", \
          "0.0202849, 0.0619312, 0.201155", \
          "0.0222081, 0.0627094, 0.20123" \
          );
        }
      }
      timing () {
        related_pin : "CO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.145481, 0.197683, 0.360933", \
          "0.138677, 0.191948, 0.355342", \
          "0.114098, 0.167274, 0.330332" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0210332, 0.0480457, 0.148071", \
          "0.0215115, 0.0481582, 0.148149", \
          "0.02577, 0.0508894, 0.148838" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.157864, 0.228045, 0.446811", \
          "0.188323, 0.259312, 0.478236", \
          "0.333671, 0.404593, 0.623073" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0251642, 0.0644289, 0.202067", \
          "0.0253723, 0.064501, 0.202131", \
          "0.0292118, 0.0658361, 0.202306" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.0193343, 0.0195324, 0.0196998", \
          "0.0222524, 0.0224355, 0.0225891", \
          "0.028595, 0.0287513, 0.0288708" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00720137, 0.00742575, 0.0075932", \
          "0.00391484, 0.00405001, 0.00420719", \
          "-0.00416361, -0.0040577, -0.00390401" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0198379, 0.0200554, 0.0202589", \
          "0.0227033, 0.0229019, 0.0230874", \
          "0.0288944, 0.0290595, 0.0292009" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00594093, 0.00615711, 0.0063235", \
          "0.00265006, 0.00278321, 0.00294", \
          "-0.00548586, -0.00538029, -0.00522681" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (energy_3x3) {
          values ( \
          "0.0149035, 0.0151063, 0.0152905", \
          "0.0145936, 0.014765, 0.0149118", \
          "0.0155157, 0.0156449, 0.0157791" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000433221, 0.000574192, 0.000732147", \
          "-0.000409792, -0.00029569, -0.000140995", \
          "-0.00228311, -0.00218574, -0.00203953" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0136438, 0.0138233, 0.0139702", \
          "0.0135517, 0.0137225, 0.0138625", \
          "0.0155669, 0.0157206, 0.015862" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00913223, 0.0093385, 0.00937765", \
          "0.00896258, 0.00915934, 0.00922206", \
          "0.00912406, 0.00929656, 0.00941271" \
          );
        }
      }
      internal_power () {
        related_pin : "CO";
        rise_power (energy_3x3) {
          values ( \
          "0.0249378, 0.0251035, 0.0252266", \
          "0.024242, 0.0244014, 0.0245227", \
          "0.0244629, 0.0245738, 0.0246952" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00659749, 0.00676995, 0.00691514", \
          "0.00582519, 0.0059937, 0.00613816", \
          "0.00700113, 0.00710634, 0.00725254" \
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
      capacitance : 0.0033275;
    }
    pin (D0) {
      direction : input;
      capacitance : 0.00522938;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "-0.063151, 0.0559896", \
          "-0.203906, -0.0755208" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.00455729, 0.108724", \
          "-0.0830729, 0.0434245" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "0.0735677, 0.00976562", \
          "0.217122, 0.124609" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.00130208, -0.0670573", \
          "0.094401, -0.0094401" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      capacitance : 0.00522237;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "-0.063151, 0.0559896", \
          "-0.203906, -0.0755208" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.00455729, 0.108724", \
          "-0.0830729, 0.0434245" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "0.0735677, 0.00976562", \
          "0.217122, 0.124609" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.00130208, -0.0670573", \
          "0.094401, -0.0094401" \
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
          "0.290019, 0.331376, 0.471301", \
          "0.325761, 0.36722, 0.507073", \
          "0.440207, 0.481953, 0.621688" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0464609, 0.0688844, 0.151733", \
          "0.0463499, 0.0689281, 0.151749", \
          "0.0467287, 0.0685634, 0.151662" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.241238, 0.277598, 0.385516", \
          "0.277599, 0.313906, 0.421797", \
          "0.393163, 0.428586, 0.536793" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0506912, 0.0685719, 0.129466", \
          "0.050719, 0.068616, 0.129496", \
          "0.0512054, 0.069335, 0.129867" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00307893, 0.00122309, 0.0385828", \
          "-0.00108271, 0.0126002, 0.0398144", \
          "0.0396553, 0.0398646, 0.0400952" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.0016075, 0.012598, 0.0771867", \
          "0.000659787, 0.0235247, 0.081182", \
          "0.0396051, 0.0499579, 0.0819558" \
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
          "0.289637, 0.331078, 0.470931", \
          "0.325377, 0.366914, 0.506699", \
          "0.439826, 0.481586, 0.621284" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0464634, 0.0687287, 0.151555", \
          "0.0464102, 0.0687621, 0.151568", \
          "0.0467829, 0.0684135, 0.151465" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.240926, 0.277036, 0.384889", \
          "0.277281, 0.31334, 0.421172", \
          "0.392767, 0.428039, 0.536232" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0507735, 0.0684951, 0.129334", \
          "0.050793, 0.068568, 0.129382", \
          "0.0512266, 0.0692004, 0.129718" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00307733, 0.00124387, 0.0385631", \
          "-0.00105344, 0.0126693, 0.0397671", \
          "0.0395802, 0.0397976, 0.0400364" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00160138, 0.0126538, 0.0771083", \
          "0.000735616, 0.023637, 0.0809662", \
          "0.0393339, 0.0496851, 0.0816842" \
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
          "0.249863, 0.329763, 0.563487", \
          "0.286254, 0.3661, 0.599757", \
          "0.401631, 0.481212, 0.714907" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.022837, 0.0500563, 0.141068", \
          "0.0228851, 0.0500276, 0.141082", \
          "0.0233696, 0.0498303, 0.141022" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.289798, 0.361645, 0.582489", \
          "0.325746, 0.397565, 0.618152", \
          "0.439863, 0.512593, 0.732934" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0202404, 0.0432324, 0.122315", \
          "0.0200308, 0.0433067, 0.122312", \
          "0.019912, 0.0433933, 0.122434" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "-0.0030475, 0.00107799, 0.0339868", \
          "-0.000780215, 0.0120048, 0.037982", \
          "0.0381651, 0.0384379, 0.0387558" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00163893, 0.0127431, 0.0817827", \
          "0.000357289, 0.0241201, 0.0830144", \
          "0.0410953, 0.0513846, 0.0832952" \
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
          "0.248507, 0.32825, 0.561725", \
          "0.284864, 0.364568, 0.598038", \
          "0.399106, 0.479299, 0.713279" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.022137, 0.0493211, 0.140459", \
          "0.022056, 0.0492655, 0.140465", \
          "0.0229263, 0.0494035, 0.140301" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.288771, 0.360667, 0.581265", \
          "0.324641, 0.396554, 0.617063", \
          "0.438005, 0.511246, 0.731719" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0195315, 0.0428326, 0.121808", \
          "0.0191159, 0.0429383, 0.121796", \
          "0.0197407, 0.0428175, 0.121942" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "-0.00304138, 0.00113384, 0.0339083", \
          "-0.000704385, 0.012117, 0.0377662", \
          "0.0378939, 0.0381651, 0.0384843" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00163732, 0.0127638, 0.0817631", \
          "0.000386567, 0.0241893, 0.0829671", \
          "0.0410202, 0.0513176, 0.0832364" \
          );
        }
      }
    }
  }
}
