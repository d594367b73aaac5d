library (weighpins_kit_cells_tt_025C_1v80) {
  comment : "Written by Weigh-Pins from its own ngspice runs at tt_025C_1v80. capacitance is the charge into the pin over a full swing, from the start of the ramp to the end of the hold with the output settled, divided by VDD and taken as the largest over the side states. It includes the Miller and internal-node charge, so it mostly lies above rise_capacitance and fall_capacitance, and below them only where charge flows back out of the pin during the hold. rise_capacitance and fall_capacitance are the charge while the pin crosses the slew thresholds on the ramp (0.1 ns slew), divided by that part of VDD and taken as the largest over the side states. Every side state is preconditioned by one full pulse on the pin. A three-state output's capacitance is taken with its driver off and no load. The AC admittance method cross-checks capacitance.";
  technology (cmos);
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_025C_1v80";
  capacitive_load_unit (1.0, pf);
  voltage_map (VSS, 0.0);
  voltage_map (KAPWR, 1.8);
  voltage_map (LOWLVPWR, 1.8);
  voltage_map (VGND, 0.0);
  voltage_map (VNB, 0.0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  voltage_map (VPWRIN, 1.8);
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8;
    process : 1.0;
    temperature : 25.0;
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ( \
      "1, 2" \
    );
    index_2 ( \
      "1, 2" \
    );
  }
  normalized_driver_waveform ("driver_waveform_template") {
    index_1 ( \
      "0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000" \
    );
    index_2 ( \
      "0.0000000000, 0.5000000000, 1.0000000000" \
    );
    driver_waveform_name : "ramp";
    values ( \
      "0.0000000000, 0.0083333333, 0.0166666670", \
      "0.0000000000, 0.0192088180, 0.0384176350", \
      "0.0000000000, 0.0442774400, 0.0885548810", \
      "0.0000000000, 0.1020620700, 0.2041241500", \
      "0.0000000000, 0.2352590100, 0.4705180100", \
      "0.0000000000, 0.4166666700, 0.8333333300", \
      "0.0000000000, 0.5422856800, 1.0845714000", \
      "0.0000000000, 1.2500000000, 2.5000000000" \
    );
  }
  cell ("sky130_fd_sc_hd__a21oi_2") {
    area : 8.7584;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A1") {
      direction : "input";
      capacitance : 0.00404993;
      rise_capacitance : 0.00369402;
      fall_capacitance : 0.0036807;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.00393757;
      rise_capacitance : 0.00392992;
      fall_capacitance : 0.00366211;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.0041129;
      rise_capacitance : 0.00426739;
      fall_capacitance : 0.00345742;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A1&!B1) | (!A2&!B1)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__mux2i_1") {
    area : 10.0096;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A0") {
      direction : "input";
      capacitance : 0.00205633;
      rise_capacitance : 0.0018453;
      fall_capacitance : 0.00165972;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : "input";
      capacitance : 0.00205633;
      rise_capacitance : 0.001845;
      fall_capacitance : 0.00165983;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : "input";
      capacitance : 0.00402572;
      rise_capacitance : 0.00418289;
      fall_capacitance : 0.00368123;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A0&!S) | (!A1&S)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__fa_1") {
    area : 20.0192;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00387907;
      rise_capacitance : 0.00396659;
      fall_capacitance : 0.00384732;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00371084;
      rise_capacitance : 0.00383914;
      fall_capacitance : 0.00358985;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("CIN") {
      direction : "input";
      capacitance : 0.00282635;
      rise_capacitance : 0.00274378;
      fall_capacitance : 0.00256146;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B) | (A&CIN) | (B&CIN)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SUM") {
      direction : "output";
      function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__nor3_4") {
    area : 16.2656;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00808837;
      rise_capacitance : 0.00798617;
      fall_capacitance : 0.00736115;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00810271;
      rise_capacitance : 0.00832429;
      fall_capacitance : 0.00690679;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.00822576;
      rise_capacitance : 0.00909118;
      fall_capacitance : 0.00654978;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__ebufn_4") {
    area : 16.2656;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00205639;
      rise_capacitance : 0.00200365;
      fall_capacitance : 0.00181133;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("TE_B") {
      direction : "input";
      capacitance : 0.0058195;
      rise_capacitance : 0.00593744;
      fall_capacitance : 0.00562174;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Z") {
      direction : "output";
      function : "(A)";
      three_state : "(TE_B)";
      capacitance : 0.00602098;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__sdfxtp_1") {
    area : 26.2752;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.00133117;
      rise_capacitance : 0.00133417;
      fall_capacitance : 0.00117477;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0013312;
      rise_capacitance : 0.0014312;
      fall_capacitance : 0.00112273;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCD") {
      direction : "input";
      capacitance : 0.00127425;
      rise_capacitance : 0.00129147;
      fall_capacitance : 0.00116723;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCE") {
      direction : "input";
      capacitance : 0.00264308;
      rise_capacitance : 0.00273886;
      fall_capacitance : 0.00241548;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00205639;
      rise_capacitance : 0.00198624;
      fall_capacitance : 0.00179923;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__buf_1") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0016406;
      rise_capacitance : 0.0017718;
      fall_capacitance : 0.00148216;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "(A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00205644;
      rise_capacitance : 0.00182644;
      fall_capacitance : 0.00180567;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00200032;
      rise_capacitance : 0.00197203;
      fall_capacitance : 0.0018306;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A) | (!B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
