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
      capacitance : 0.00549844;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.0030668;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00303008;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00469018;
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
          "0.139316, 0.231439, 0.519588", \
          "0.122375, 0.211985, 0.498749", \
          "0.0827315, 0.164727, 0.441686" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0769224, 0.133902, 0.312602", \
          "0.0878786, 0.140604, 0.313395", \
          "0.132783, 0.175955, 0.33441" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.207658, 0.325919, 0.690138", \
          "0.241063, 0.357047, 0.723214", \
          "0.409298, 0.509028, 0.85696" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.120272, 0.197793, 0.435999", \
          "0.125779, 0.198413, 0.437359", \
          "0.219432, 0.266586, 0.465042" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.140161, 0.232437, 0.520572", \
          "0.123278, 0.212901, 0.499731", \
          "0.0832791, 0.165502, 0.442709" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0769664, 0.13389, 0.312579", \
          "0.0882838, 0.14089, 0.313327", \
          "0.132859, 0.176137, 0.335075" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.208136, 0.326529, 0.690838", \
          "0.241519, 0.357536, 0.723837", \
          "0.409895, 0.509589, 0.857492" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.120345, 0.197898, 0.436056", \
          "0.125841, 0.198437, 0.437444", \
          "0.219656, 0.266774, 0.465155" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.120107, 0.205705, 0.473914", \
          "0.0966485, 0.17884, 0.445948", \
          "0.0287241, 0.0988212, 0.353269" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0702531, 0.122828, 0.288614", \
          "0.0809421, 0.129421, 0.290774", \
          "0.152731, 0.18841, 0.319118" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.198482, 0.315935, 0.679638", \
          "0.236462, 0.350908, 0.715214", \
          "0.422384, 0.520578, 0.864129" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.11983, 0.197533, 0.436144", \
          "0.127813, 0.199021, 0.437371", \
          "0.232393, 0.277802, 0.469609" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.160032, 0.258738, 0.567449", \
          "0.195465, 0.294097, 0.603222", \
          "0.328801, 0.428542, 0.73757" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0911641, 0.152804, 0.346103", \
          "0.0919571, 0.152871, 0.346216", \
          "0.150505, 0.193378, 0.3544" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0572123, 0.0846352, 0.173112", \
          "0.0945212, 0.122927, 0.211021", \
          "0.193795, 0.243871, 0.351338" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0314258, 0.0497669, 0.107764", \
          "0.0496251, 0.0611961, 0.10979", \
          "0.121691, 0.138354, 0.178546" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.0121567, 0.0122226, 0.0118477", \
          "0.0098541, 0.00981975, 0.00964966", \
          "0.00391424, 0.00321081, 0.00206162" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00716432, -0.0102071, -0.0196718", \
          "-0.0105291, -0.0137061, -0.0233489", \
          "-0.0207396, -0.0245568, -0.0353053" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0128036, 0.0128749, 0.0125011", \
          "0.0104963, 0.0104677, 0.0103051", \
          "0.00454867, 0.00384792, 0.00270518" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.00780323, -0.0108404, -0.0202982", \
          "-0.0111786, -0.0143525, -0.0239883", \
          "-0.0213866, -0.0252038, -0.0359507" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.010027, 0.0100364, 0.00978274", \
          "0.00689303, 0.00684856, 0.00671437", \
          "-0.00407475, -0.00455422, -0.00524027" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "-0.0063424, -0.00942693, -0.0189453", \
          "-0.00977641, -0.013004, -0.0227243", \
          "-0.0208109, -0.0246005, -0.0353706" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0141586, 0.0141633, 0.0134609", \
          "0.0140714, 0.0140971, 0.0137521", \
          "0.0143393, 0.0142836, 0.0141906" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000310708, 0.000325203, 0.000336396", \
          "0.000252114, 0.000279928, 0.000311193", \
          "0.000555971, 0.000476367, 0.000407151" \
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
      capacitance : 0.00262219;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00448438;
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
          "0.318933, 0.478151, 0.930518", \
          "0.351525, 0.510658, 0.963099", \
          "0.417666, 0.577032, 1.02948" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0769118, 0.163265, 0.43999", \
          "0.0768033, 0.163268, 0.439971", \
          "0.0769543, 0.163246, 0.43998" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.188899, 0.268453, 0.490096", \
          "0.21931, 0.299005, 0.520931", \
          "0.273681, 0.353378, 0.575057" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0359614, 0.0769966, 0.209701", \
          "0.0362901, 0.0771058, 0.209781", \
          "0.0362998, 0.0770209, 0.209757" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.311019, 0.470373, 0.922817", \
          "0.343921, 0.503055, 0.955423", \
          "0.410573, 0.569727, 1.0222" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0769643, 0.163242, 0.43998", \
          "0.0768127, 0.163294, 0.43999", \
          "0.0769521, 0.163269, 0.439965" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.189845, 0.269843, 0.491945", \
          "0.220548, 0.300462, 0.522661", \
          "0.274401, 0.354328, 0.576405" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0364125, 0.0774622, 0.210297", \
          "0.0367012, 0.0776672, 0.210327", \
          "0.0368068, 0.0775823, 0.210296" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.230469, 0.389869, 0.842312", \
          "0.260174, 0.419154, 0.871541", \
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
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.0611585, 0.115477, 0.278611", \
          "0.0960315, 0.150022, 0.313656", \
          "0.166622, 0.227169, 0.390147" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0190398, 0.0480671, 0.147218", \
          "0.0203386, 0.0489437, 0.147388", \
          "0.0368877, 0.0618178, 0.14978" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.163864, 0.243891, 0.46659", \
          "0.199004, 0.279218, 0.50201", \
          "0.330261, 0.410308, 0.632509" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0363162, 0.0772378, 0.210013", \
          "0.0362616, 0.0772212, 0.210033", \
          "0.040332, 0.0794513, 0.210301" \
          );
        }
      }
      timing () {
        related_pin : "CON";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.118725, 0.214225, 0.492202", \
          "0.150889, 0.246025, 0.524137", \
          "0.2934, 0.396941, 0.673935" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0398033, 0.0906712, 0.260439", \
          "0.0400614, 0.0909477, 0.260409", \
          "0.0820012, 0.115762, 0.265023" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.119585, 0.198686, 0.419945", \
          "0.114897, 0.193595, 0.414868", \
          "0.0894078, 0.185889, 0.414403" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0348771, 0.0760905, 0.209002", \
          "0.0359258, 0.0764037, 0.209105", \
          "0.0571344, 0.102087, 0.22557" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "-0.000402952, -0.000716692, -0.00844159", \
          "-0.00360713, -0.0036758, -0.00746517", \
          "-0.00938709, -0.00943508, -0.00947321" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0229598, 0.0231332, 0.023306", \
          "0.025951, 0.0261051, 0.0262616", \
          "0.0317232, 0.0318434, 0.0319618" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "-0.00139398, -0.00165729, -0.00896465", \
          "-0.0046116, -0.00467751, -0.00822928", \
          "-0.0104058, -0.0104553, -0.0104872" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0231444, 0.0233354, 0.0235454", \
          "0.0261273, 0.0262936, 0.0264824", \
          "0.031912, 0.0320349, 0.0321731" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "-0.00229996, -0.00236387, -0.00621483", \
          "-0.00315096, -0.00321906, -0.00493114", \
          "-0.00500081, -0.00521183, -0.00540018" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0118947, 0.012083, 0.0122672", \
          "0.0115934, 0.0117069, 0.0118554", \
          "0.0125487, 0.0125291, 0.0126052" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00593821, 0.0061138, 0.00614928", \
          "0.00580824, 0.00596746, 0.00606187", \
          "0.00606065, 0.00612938, 0.00624203" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0108787, 0.011069, 0.011318", \
          "0.012361, 0.0109574, 0.0111922", \
          "0.0126638, 0.0111001, 0.0112781" \
          );
        }
      }
      internal_power () {
        related_pin : "CON";
        rise_power (energy_3x3) {
          values ( \
          "0.0017725, 0.0019524, 0.00205165", \
          "0.00126125, 0.00137663, 0.00150817", \
          "0.00871757, 0.00862842, 0.00865773" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0186953, 0.0188373, 0.0189574", \
          "0.0179794, 0.0180736, 0.0181942", \
          "0.0182298, 0.0181936, 0.0182597" \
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
      capacitance : 0.0026215;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00450378;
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
          "0.189436, 0.241477, 0.405296", \
          "0.219501, 0.272456, 0.435794", \
          "0.280488, 0.332926, 0.496695" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0210878, 0.0486019, 0.148177", \
          "0.021622, 0.0482053, 0.148165", \
          "0.0216746, 0.0486571, 0.14816" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.343758, 0.415939, 0.6341", \
          "0.37809, 0.450697, 0.668907", \
          "0.475848, 0.547668, 0.766152" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0350832, 0.0708884, 0.204135", \
          "0.0353163, 0.0708877, 0.204136", \
          "0.0350471, 0.0706925, 0.204117" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.190703, 0.243497, 0.407074", \
          "0.221398, 0.273784, 0.437045", \
          "0.279316, 0.331395, 0.495165" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0216293, 0.0485585, 0.148203", \
          "0.0215633, 0.0481971, 0.148141", \
          "0.0214481, 0.0488947, 0.14824" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.339702, 0.411554, 0.630098", \
          "0.374801, 0.446587, 0.664964", \
          "0.476214, 0.548053, 0.76658" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0351409, 0.0707476, 0.20412", \
          "0.035103, 0.0705449, 0.204115", \
          "0.035148, 0.0707526, 0.20413" \
          );
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.170957, 0.223915, 0.387444", \
          "0.167503, 0.220366, 0.38392", \
          "0.156538, 0.209043, 0.372347" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0215736, 0.0484494, 0.148187", \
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
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.189485, 0.241537, 0.405374", \
          "0.225287, 0.277278, 0.440904", \
          "0.355789, 0.407913, 0.571651" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0211232, 0.0486124, 0.148182", \
          "0.0206018, 0.048574, 0.148157", \
          "0.0216591, 0.0487966, 0.148209" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0942765, 0.164557, 0.383233", \
          "0.128, 0.198716, 0.417752", \
          "0.199311, 0.269358, 0.488199" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0199586, 0.0619349, 0.201165", \
          "0.0202847, 0.0619314, 0.201155", \
          "0.0222066, 0.0627117, 0.20123" \
          );
        }
      }
      timing () {
        related_pin : "CO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.14549, 0.19769, 0.36094", \
          "0.138691, 0.191956, 0.355349", \
          "0.11411, 0.167283, 0.33034" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0210315, 0.0480475, 0.148071", \
          "0.0215115, 0.0481567, 0.148149", \
          "0.0257705, 0.0508875, 0.148838" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.157871, 0.228052, 0.446819", \
          "0.188328, 0.25932, 0.478242", \
          "0.333678, 0.4046, 0.62308" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0251637, 0.0644287, 0.202066", \
          "0.0253708, 0.064501, 0.202131", \
          "0.0292105, 0.0658352, 0.202306" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.0193374, 0.0195355, 0.0197029", \
          "0.0222555, 0.0224385, 0.0225921", \
          "0.0285979, 0.0287543, 0.0288738" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00719978, 0.00742419, 0.00759166", \
          "0.00391312, 0.00404831, 0.00420549", \
          "-0.00416569, -0.00405979, -0.0039061" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0198493, 0.0200669, 0.0202706", \
          "0.0227267, 0.0229255, 0.0231111", \
          "0.0289577, 0.0291225, 0.0292639" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00602907, 0.00624638, 0.00641293", \
          "0.00273773, 0.00287118, 0.00302791", \
          "-0.00544504, -0.00533952, -0.00518605" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (energy_3x3) {
          values ( \
          "0.0149066, 0.0151094, 0.0152936", \
          "0.0145966, 0.014768, 0.0149148", \
          "0.0155186, 0.0156479, 0.0157821" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000431006, 0.000572004, 0.000729965", \
          "-0.000411967, -0.00029786, -0.000143164", \
          "-0.00228537, -0.00218801, -0.00204179" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0138753, 0.0140547, 0.0142016", \
          "0.0153598, 0.015552, 0.0157245", \
          "0.0156391, 0.0157929, 0.0159343" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00890192, 0.00910814, 0.00914719", \
          "0.00872969, 0.00892648, 0.00898918", \
          "0.00889072, 0.00906321, 0.00917935" \
          );
        }
      }
      internal_power () {
        related_pin : "CO";
        rise_power (energy_3x3) {
          values ( \
          "0.024941, 0.0251067, 0.0252298", \
          "0.024245, 0.0244044, 0.0245258", \
          "0.0244658, 0.0245768, 0.0246982" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00659517, 0.00676763, 0.00691282", \
          "0.0058228, 0.00599131, 0.00613576", \
          "0.00699859, 0.00710379, 0.00724999" \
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
