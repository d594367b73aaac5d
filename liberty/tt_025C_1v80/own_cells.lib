library (weighpins_own_cells_tt_025C_1v80) {
  comment : "Written by Weigh-Pins from its own ngspice runs at tt_025C_1v80. capacitance is the charge into the pin over a full swing, from the start of the ramp to the end of the hold with the output settled, divided by VDD and taken as the largest over the side states. It includes the Miller and internal-node charge, so it mostly lies above rise_capacitance and fall_capacitance, and below them only where charge flows back out of the pin during the hold. rise_capacitance and fall_capacitance are the charge over the ramp alone (0.1 ns slew), divided by VDD and taken as the largest over the side states. Every side state is preconditioned by one full pulse on the pin. A three-state output's capacitance is taken with its driver off and no load. The AC admittance method cross-checks capacitance.";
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
  cell ("wp_inv_1") {
    area : 2.5024;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00160831;
      rise_capacitance : 0.00150746;
      fall_capacitance : 0.0014311;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("wp_nand2_1") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00224151;
      rise_capacitance : 0.00203743;
      fall_capacitance : 0.00199816;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00216715;
      rise_capacitance : 0.00208553;
      fall_capacitance : 0.00196808;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("wp_nand3_1") {
    area : 5.0048;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00287783;
      rise_capacitance : 0.00257029;
      fall_capacitance : 0.00255793;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00276718;
      rise_capacitance : 0.00252031;
      fall_capacitance : 0.00251264;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.00275622;
      rise_capacitance : 0.00266017;
      fall_capacitance : 0.00249055;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B&C)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("wp_nor2_1") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00251379;
      rise_capacitance : 0.00235778;
      fall_capacitance : 0.0023044;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00255342;
      rise_capacitance : 0.00240959;
      fall_capacitance : 0.00204361;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A|B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("wp_aoi21_1") {
    area : 5.0048;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A1") {
      direction : "input";
      capacitance : 0.00314585;
      rise_capacitance : 0.00284577;
      fall_capacitance : 0.00283569;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.00307143;
      rise_capacitance : 0.00294369;
      fall_capacitance : 0.0028366;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.00255347;
      rise_capacitance : 0.00240646;
      fall_capacitance : 0.0021527;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!((A1&A2)|B1)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("wp_buf_1") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00160835;
      rise_capacitance : 0.00160299;
      fall_capacitance : 0.00155618;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
