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
    cell_leakage_power : 7.61894e+06;
    leakage_power () {
      value : 695.849;
      when : "!A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 268.286;
      when : "!A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 879.971;
      when : "!A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 268.286;
      when : "!A&!B&CI&CLK";
    }
    leakage_power () {
      value : 1000.11;
      when : "!A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 268.286;
      when : "!A&B&!CI&CLK";
    }
    leakage_power () {
      value : 3.03003e+07;
      when : "!A&B&CI&!CLK";
    }
    leakage_power () {
      value : 268.286;
      when : "!A&B&CI&CLK";
    }
    leakage_power () {
      value : 1000.11;
      when : "A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 268.286;
      when : "A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 3.03003e+07;
      when : "A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 268.286;
      when : "A&!B&CI&CLK";
    }
    leakage_power () {
      value : 3.05851e+07;
      when : "A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 268.286;
      when : "A&B&!CI&CLK";
    }
    leakage_power () {
      value : 3.07117e+07;
      when : "A&B&CI&!CLK";
    }
    leakage_power () {
      value : 268.286;
      when : "A&B&CI&CLK";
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
      capacitance : 0.00247236;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.0040011;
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
          "0.277082, 0.408386, 0.817926", \
          "0.252279, 0.384127, 0.796925", \
          "0.182512, 0.322199, 0.734945" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.275559, 0.458865, 1.04403", \
          "0.274989, 0.4582, 1.04445", \
          "0.301001, 0.477617, 1.05106" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.120165, 0.188095, 0.398055", \
          "0.150989, 0.218489, 0.428744", \
          "0.277256, 0.345697, 0.547539" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.164371, 0.265991, 0.585144", \
          "0.163602, 0.265599, 0.584978", \
          "0.214287, 0.292269, 0.58651" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.280524, 0.411934, 0.821494", \
          "0.255482, 0.387486, 0.800271", \
          "0.184422, 0.325192, 0.737902" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.275596, 0.458831, 1.04398", \
          "0.275019, 0.458192, 1.04443", \
          "0.302752, 0.478889, 1.05119" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.12106, 0.189199, 0.399344", \
          "0.151742, 0.219455, 0.429944", \
          "0.277949, 0.346478, 0.548521" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.164428, 0.266095, 0.585231", \
          "0.163655, 0.265702, 0.585043", \
          "0.214382, 0.292325, 0.586527" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.229835, 0.360008, 0.764632", \
          "0.205623, 0.335709, 0.740993", \
          "0.125223, 0.25535, 0.656679" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.258154, 0.44066, 1.01189", \
          "0.258002, 0.440545, 1.01259", \
          "0.285311, 0.457989, 1.01947" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.102117, 0.1688, 0.377648", \
          "0.134857, 0.200467, 0.408799", \
          "0.274845, 0.339327, 0.535397" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.163696, 0.265631, 0.584987", \
          "0.163362, 0.26508, 0.584802", \
          "0.230708, 0.301884, 0.587284" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.260533, 0.402318, 0.844033", \
          "0.298265, 0.440274, 0.883093", \
          "0.44434, 0.585811, 1.02869" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.302201, 0.498908, 1.11286", \
          "0.302225, 0.498953, 1.11406", \
          "0.306222, 0.499053, 1.11526" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0316468, 0.0481031, 0.0998745", \
          "0.0692254, 0.0875742, 0.138761", \
          "0.144036, 0.190467, 0.279001" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0379301, 0.0637418, 0.147455", \
          "0.0579943, 0.0719344, 0.14802", \
          "0.142957, 0.160277, 0.206355" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.00439596, 0.00433872, 0.00338814", \
          "0.00439453, 0.00435129, 0.00384938", \
          "0.00482928, 0.00445635, 0.0043441" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00127282, 0.00235249, 0.00546771", \
          "0.00120179, 0.0022639, 0.0054083", \
          "0.00256264, 0.00330832, 0.00584697" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00439545, 0.00433809, 0.00338036", \
          "0.00439434, 0.00435107, 0.00384538", \
          "0.00493937, 0.00445498, 0.00434381" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000835043, 0.00192892, 0.00505692", \
          "0.000751391, 0.00182875, 0.00499049", \
          "0.00210632, 0.00285835, 0.00541255" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00419109, 0.0041602, 0.00335022", \
          "0.00419626, 0.0041725, 0.00373096", \
          "0.00470748, 0.00437546, 0.00413378" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000886178, 0.00187995, 0.00491901", \
          "0.000970367, 0.00190485, 0.00491823", \
          "0.00293699, 0.00346825, 0.00568054" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0114377, 0.0114281, 0.010207", \
          "0.0113972, 0.0114048, 0.0106744", \
          "0.011423, 0.0114214, 0.0113145" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000585569, 0.000586043, 0.000587176", \
          "0.000584333, 0.000584407, 0.000586736", \
          "0.00063018, 0.000618548, 0.000605806" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_even) {
    area : 27.2160;
    cell_leakage_power : 6.30136e+06;
    leakage_power () {
      value : 196810;
      when : "!A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 276.008;
      when : "!A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 2.49602e+07;
      when : "!A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 276.008;
      when : "!A&!B&CI&CLK";
    }
    leakage_power () {
      value : 2.49606e+07;
      when : "!A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 276.008;
      when : "!A&B&!CI&CLK";
    }
    leakage_power () {
      value : 280924;
      when : "!A&B&CI&!CLK";
    }
    leakage_power () {
      value : 276.008;
      when : "!A&B&CI&CLK";
    }
    leakage_power () {
      value : 2.49606e+07;
      when : "A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 276.008;
      when : "A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 280925;
      when : "A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 276.008;
      when : "A&!B&CI&CLK";
    }
    leakage_power () {
      value : 550338;
      when : "A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 276.008;
      when : "A&B&!CI&CLK";
    }
    leakage_power () {
      value : 2.46293e+07;
      when : "A&B&CI&!CLK";
    }
    leakage_power () {
      value : 276.008;
      when : "A&B&CI&CLK";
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
      capacitance : 0.0023741;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00340066;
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
          "0.319426, 0.431981, 0.665982", \
          "0.351479, 0.464021, 0.698019", \
          "0.471518, 0.583747, 0.817708" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.10134, 0.188269, 0.450968", \
          "0.101164, 0.188223, 0.450937", \
          "0.101425, 0.18863, 0.451068" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.311441, 0.410182, 0.610299", \
          "0.287009, 0.385715, 0.585811", \
          "0.293281, 0.393371, 0.593257" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.087033, 0.160401, 0.376074", \
          "0.0870359, 0.160433, 0.376088", \
          "0.091018, 0.162578, 0.376357" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.311564, 0.424092, 0.658089", \
          "0.342586, 0.455124, 0.689114", \
          "0.479862, 0.592005, 0.825897" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.10132, 0.188288, 0.45097", \
          "0.101185, 0.188208, 0.450937", \
          "0.101452, 0.188706, 0.451116" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.321981, 0.421264, 0.622129", \
          "0.297711, 0.397026, 0.59795", \
          "0.289565, 0.390003, 0.590845" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0877091, 0.161286, 0.377254", \
          "0.0878771, 0.161525, 0.377384", \
          "0.0914607, 0.163223, 0.377912" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.303997, 0.416569, 0.650584", \
          "0.321564, 0.434041, 0.668012", \
          "0.438264, 0.550156, 0.783869" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.101201, 0.188224, 0.450936", \
          "0.101165, 0.188274, 0.450959", \
          "0.102642, 0.189541, 0.451401" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.357379, 0.456606, 0.657432", \
          "0.348047, 0.446962, 0.647429", \
          "0.362103, 0.462835, 0.663698" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0875776, 0.160964, 0.376969", \
          "0.0872243, 0.160725, 0.376607", \
          "0.0931302, 0.163696, 0.377365" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.0626671, 0.102624, 0.213063", \
          "0.0998388, 0.140311, 0.251122", \
          "0.181689, 0.232045, 0.343986" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0255804, 0.0721247, 0.227001", \
          "0.0264434, 0.07253, 0.227177", \
          "0.0425852, 0.0814751, 0.228237" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.370878, 0.46993, 0.670916", \
          "0.407619, 0.506648, 0.707616", \
          "0.553329, 0.652311, 0.853079" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0872863, 0.16078, 0.376604", \
          "0.0872855, 0.160779, 0.376605", \
          "0.0873841, 0.160673, 0.376634" \
          );
        }
      }
      timing () {
        related_pin : "MAJN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.196266, 0.283907, 0.463816", \
          "0.219588, 0.307127, 0.487184", \
          "0.332547, 0.421889, 0.602361" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0757366, 0.139814, 0.348616", \
          "0.0759403, 0.140224, 0.348842", \
          "0.0855602, 0.144065, 0.349674" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.287081, 0.384756, 0.584038", \
          "0.280464, 0.378045, 0.577277", \
          "0.293281, 0.393371, 0.593257" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0851442, 0.158473, 0.375274", \
          "0.085191, 0.158621, 0.375312", \
          "0.091018, 0.162578, 0.376357" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.00774992, 0.0105424, 0.0163523", \
          "0.00776952, 0.0105611, 0.0163706", \
          "0.00862038, 0.0113805, 0.0171795" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00252419, 0.0015568, 0.000921213", \
          "0.00253213, 0.00156165, 0.00092265", \
          "0.00251857, 0.00153275, 0.000913324" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00760741, 0.0103993, 0.0162086", \
          "0.00764802, 0.0104389, 0.0162474", \
          "0.00882429, 0.0115783, 0.0173696" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00258032, 0.00160701, 0.000965937", \
          "0.00260057, 0.00162039, 0.000971251", \
          "0.00259991, 0.0016197, 0.000982069" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00769045, 0.0104547, 0.0162034", \
          "0.00793801, 0.0106935, 0.0164363", \
          "0.0107683, 0.0134547, 0.0191537" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00256759, 0.0015963, 0.000957472", \
          "0.00255843, 0.00158832, 0.000950416", \
          "0.00263251, 0.0016067, 0.000936704" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00351248, 0.00362752, 0.00363626", \
          "0.00341569, 0.00354344, 0.00358692", \
          "0.00335933, 0.00344823, 0.0035217" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00946587, 0.00953968, 0.00973467", \
          "0.00940681, 0.00947656, 0.00966674", \
          "0.00941413, 0.00947451, 0.00964259" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        rise_power (energy_3x3) {
          values ( \
          "0.00676426, 0.00905128, 0.0136007", \
          "0.0071172, 0.00938427, 0.0139382", \
          "0.0102554, 0.0124865, 0.0170257" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00241625, 0.00148727, 0.000899392", \
          "0.00242217, 0.00149241, 0.000902405", \
          "0.00251857, 0.00153275, 0.000913324" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_odd) {
    area : 27.2160;
    cell_leakage_power : 6.30168e+06;
    leakage_power () {
      value : 196862;
      when : "!AN&!BN&!CIN&!CLK";
    }
    leakage_power () {
      value : 681.934;
      when : "!AN&!BN&!CIN&CLK";
    }
    leakage_power () {
      value : 2.49606e+07;
      when : "!AN&!BN&CIN&!CLK";
    }
    leakage_power () {
      value : 681.934;
      when : "!AN&!BN&CIN&CLK";
    }
    leakage_power () {
      value : 2.4961e+07;
      when : "!AN&BN&!CIN&!CLK";
    }
    leakage_power () {
      value : 681.934;
      when : "!AN&BN&!CIN&CLK";
    }
    leakage_power () {
      value : 280976;
      when : "!AN&BN&CIN&!CLK";
    }
    leakage_power () {
      value : 681.934;
      when : "!AN&BN&CIN&CLK";
    }
    leakage_power () {
      value : 2.4961e+07;
      when : "AN&!BN&!CIN&!CLK";
    }
    leakage_power () {
      value : 681.934;
      when : "AN&!BN&!CIN&CLK";
    }
    leakage_power () {
      value : 280977;
      when : "AN&!BN&CIN&!CLK";
    }
    leakage_power () {
      value : 681.934;
      when : "AN&!BN&CIN&CLK";
    }
    leakage_power () {
      value : 550390;
      when : "AN&BN&!CIN&!CLK";
    }
    leakage_power () {
      value : 681.934;
      when : "AN&BN&!CIN&CLK";
    }
    leakage_power () {
      value : 2.46297e+07;
      when : "AN&BN&CIN&!CLK";
    }
    leakage_power () {
      value : 681.935;
      when : "AN&BN&CIN&CLK";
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
      capacitance : 0.0023741;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.0034006;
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
          "0.380914, 0.425739, 0.537665", \
          "0.356462, 0.401322, 0.513243", \
          "0.363857, 0.408987, 0.520937" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0389034, 0.0791624, 0.230574", \
          "0.0391022, 0.0791894, 0.230565", \
          "0.0397781, 0.0793989, 0.230583" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.414898, 0.478602, 0.654129", \
          "0.446964, 0.510654, 0.686181", \
          "0.566939, 0.630632, 0.80615" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0475194, 0.111423, 0.3422", \
          "0.0474043, 0.111263, 0.342215", \
          "0.0474251, 0.111273, 0.342223" \
          );
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.391775, 0.436657, 0.548583", \
          "0.367535, 0.412473, 0.524418", \
          "0.360351, 0.405488, 0.517434" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0388873, 0.0792185, 0.230588", \
          "0.03913, 0.0792916, 0.230617", \
          "0.0393607, 0.0792359, 0.230595" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.406994, 0.470705, 0.646246", \
          "0.438108, 0.501767, 0.677286", \
          "0.575206, 0.638914, 0.814446" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0472769, 0.111388, 0.342172", \
          "0.0475545, 0.111311, 0.342221", \
          "0.0473018, 0.111323, 0.342205" \
          );
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.427041, 0.471963, 0.583917", \
          "0.417624, 0.462479, 0.574399", \
          "0.433121, 0.478318, 0.590299" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0393943, 0.0791631, 0.230567", \
          "0.0389528, 0.0791965, 0.230575", \
          "0.040051, 0.0794748, 0.230619" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.399472, 0.463173, 0.638707", \
          "0.417028, 0.480716, 0.656242", \
          "0.533645, 0.597371, 0.772883" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0472608, 0.11125, 0.342221", \
          "0.0474154, 0.111263, 0.342198", \
          "0.0473802, 0.111435, 0.342156" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.440637, 0.485515, 0.597446", \
          "0.47738, 0.522253, 0.634185", \
          "0.623062, 0.667946, 0.779895" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0390339, 0.0792193, 0.230589", \
          "0.039019, 0.0792165, 0.230587", \
          "0.0393042, 0.079065, 0.230543" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.113451, 0.172006, 0.346418", \
          "0.150765, 0.209263, 0.383768", \
          "0.240165, 0.299022, 0.47387" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0311442, 0.1041, 0.339619", \
          "0.0311239, 0.104097, 0.339628", \
          "0.0330147, 0.10445, 0.33964" \
          );
        }
      }
      timing () {
        related_pin : "MAJN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.35586, 0.400506, 0.512421", \
          "0.349279, 0.393884, 0.505773", \
          "0.363857, 0.408987, 0.520937" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0387788, 0.078699, 0.230462", \
          "0.0382872, 0.0788222, 0.230495", \
          "0.0397781, 0.0793989, 0.230583" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.275955, 0.336955, 0.512334", \
          "0.299329, 0.360292, 0.535683", \
          "0.414388, 0.475426, 0.6508" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0402249, 0.107794, 0.340963", \
          "0.039686, 0.107682, 0.340959", \
          "0.0408831, 0.108022, 0.340972" \
          );
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_3x3) {
          values ( \
          "0.00245823, 0.00166378, 0.000955419", \
          "0.00246761, 0.00166851, 0.000956697", \
          "0.0024502, 0.00164393, 0.00094131" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0123119, 0.013971, 0.0183635", \
          "0.0123318, 0.0139906, 0.018383", \
          "0.013177, 0.0148354, 0.0192269" \
          );
        }
      }
      internal_power () {
        related_pin : "BN";
        rise_power (energy_3x3) {
          values ( \
          "0.0025067, 0.0017157, 0.00100975", \
          "0.00252713, 0.00172862, 0.00101604", \
          "0.00253501, 0.00173068, 0.00102402" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0121684, 0.0138278, 0.0182206", \
          "0.0122112, 0.0138692, 0.0182615", \
          "0.0133786, 0.0150374, 0.0194292" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (energy_3x3) {
          values ( \
          "0.00250035, 0.00170741, 0.000999594", \
          "0.00249042, 0.00169576, 0.000988794", \
          "0.00253797, 0.00171916, 0.000980984" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0122266, 0.0138685, 0.0182139", \
          "0.0124734, 0.0141149, 0.01846", \
          "0.0152907, 0.0169312, 0.0212738" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0118274, 0.0119461, 0.0120714", \
          "0.011768, 0.0118835, 0.0120051", \
          "0.0117747, 0.011885, 0.0119998" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00591241, 0.00606362, 0.00606152", \
          "0.0057984, 0.00594344, 0.00594928", \
          "0.00567102, 0.00580583, 0.00584496" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        rise_power (energy_3x3) {
          values ( \
          "0.00237299, 0.00159589, 0.000921422", \
          "0.00237502, 0.00159832, 0.000923291", \
          "0.0024502, 0.00164393, 0.00094131" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0110024, 0.0126379, 0.0170818", \
          "0.0113541, 0.0129884, 0.0174322", \
          "0.0145191, 0.0161436, 0.0205868" \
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
