/* ----------------------------------------------------------------------------
   own_timing.lib : the six own cells with small timing tables
   ---------------------------------------------------------------------------- */
/* Made-up values for tests, not measured. Every timing table is a 2 x 2
   lookup invented to give OpenSTA and the paths bench something to read. */
library (weighpins_paths_case_tt_025C_1v80) {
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
  lu_table_template ("delay_2x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.05, 0.4");
    index_2 ("0.001, 0.02");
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
      capacitance : 0.0016;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ( \
            "0.0300, 0.1500", \
            "0.0700, 0.2000" \
          );
        }
        rise_transition ("delay_2x2") {
          values ( \
            "0.0300, 0.2200", \
            "0.0800, 0.2500" \
          );
        }
        cell_fall ("delay_2x2") {
          values ( \
            "0.0200, 0.0900", \
            "0.0500, 0.1300" \
          );
        }
        fall_transition ("delay_2x2") {
          values ( \
            "0.0200, 0.1200", \
            "0.0600, 0.1400" \
          );
        }
      }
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
      capacitance : 0.0022;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0021;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ( \
            "0.0350, 0.1600", \
            "0.0800, 0.2100" \
          );
        }
        rise_transition ("delay_2x2") {
          values ( \
            "0.0350, 0.2300", \
            "0.0900, 0.2600" \
          );
        }
        cell_fall ("delay_2x2") {
          values ( \
            "0.0300, 0.1100", \
            "0.0650, 0.1600" \
          );
        }
        fall_transition ("delay_2x2") {
          values ( \
            "0.0300, 0.1400", \
            "0.0700, 0.1700" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ( \
            "0.0350, 0.1600", \
            "0.0800, 0.2100" \
          );
        }
        rise_transition ("delay_2x2") {
          values ( \
            "0.0350, 0.2300", \
            "0.0900, 0.2600" \
          );
        }
        cell_fall ("delay_2x2") {
          values ( \
            "0.0300, 0.1100", \
            "0.0650, 0.1600" \
          );
        }
        fall_transition ("delay_2x2") {
          values ( \
            "0.0300, 0.1400", \
            "0.0700, 0.1700" \
          );
        }
      }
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
      capacitance : 0.0028;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0027;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.0026;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B&C)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ( \
            "0.0400, 0.1700", \
            "0.0900, 0.2200" \
          );
        }
        rise_transition ("delay_2x2") {
          values ( \
            "0.0400, 0.2400", \
            "0.1000, 0.2700" \
          );
        }
        cell_fall ("delay_2x2") {
          values ( \
            "0.0400, 0.1300", \
            "0.0800, 0.1800" \
          );
        }
        fall_transition ("delay_2x2") {
          values ( \
            "0.0400, 0.1600", \
            "0.0800, 0.1900" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ( \
            "0.0400, 0.1700", \
            "0.0900, 0.2200" \
          );
        }
        rise_transition ("delay_2x2") {
          values ( \
            "0.0400, 0.2400", \
            "0.1000, 0.2700" \
          );
        }
        cell_fall ("delay_2x2") {
          values ( \
            "0.0400, 0.1300", \
            "0.0800, 0.1800" \
          );
        }
        fall_transition ("delay_2x2") {
          values ( \
            "0.0400, 0.1600", \
            "0.0800, 0.1900" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ( \
            "0.0400, 0.1700", \
            "0.0900, 0.2200" \
          );
        }
        rise_transition ("delay_2x2") {
          values ( \
            "0.0400, 0.2400", \
            "0.1000, 0.2700" \
          );
        }
        cell_fall ("delay_2x2") {
          values ( \
            "0.0400, 0.1300", \
            "0.0800, 0.1800" \
          );
        }
        fall_transition ("delay_2x2") {
          values ( \
            "0.0400, 0.1600", \
            "0.0800, 0.1900" \
          );
        }
      }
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
      capacitance : 0.0025;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0024;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A|B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ( \
            "0.0500, 0.2400", \
            "0.1000, 0.3000" \
          );
        }
        rise_transition ("delay_2x2") {
          values ( \
            "0.0500, 0.3400", \
            "0.1100, 0.3700" \
          );
        }
        cell_fall ("delay_2x2") {
          values ( \
            "0.0200, 0.0900", \
            "0.0550, 0.1300" \
          );
        }
        fall_transition ("delay_2x2") {
          values ( \
            "0.0200, 0.1200", \
            "0.0600, 0.1400" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ( \
            "0.0500, 0.2400", \
            "0.1000, 0.3000" \
          );
        }
        rise_transition ("delay_2x2") {
          values ( \
            "0.0500, 0.3400", \
            "0.1100, 0.3700" \
          );
        }
        cell_fall ("delay_2x2") {
          values ( \
            "0.0200, 0.0900", \
            "0.0550, 0.1300" \
          );
        }
        fall_transition ("delay_2x2") {
          values ( \
            "0.0200, 0.1200", \
            "0.0600, 0.1400" \
          );
        }
      }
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
      capacitance : 0.0031;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.0030;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.0025;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!((A1&A2)|B1)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ( \
            "0.0550, 0.2500", \
            "0.1100, 0.3100" \
          );
        }
        rise_transition ("delay_2x2") {
          values ( \
            "0.0550, 0.3500", \
            "0.1200, 0.3800" \
          );
        }
        cell_fall ("delay_2x2") {
          values ( \
            "0.0300, 0.1100", \
            "0.0700, 0.1600" \
          );
        }
        fall_transition ("delay_2x2") {
          values ( \
            "0.0300, 0.1400", \
            "0.0700, 0.1700" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ( \
            "0.0550, 0.2500", \
            "0.1100, 0.3100" \
          );
        }
        rise_transition ("delay_2x2") {
          values ( \
            "0.0550, 0.3500", \
            "0.1200, 0.3800" \
          );
        }
        cell_fall ("delay_2x2") {
          values ( \
            "0.0300, 0.1100", \
            "0.0700, 0.1600" \
          );
        }
        fall_transition ("delay_2x2") {
          values ( \
            "0.0300, 0.1400", \
            "0.0700, 0.1700" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ( \
            "0.0550, 0.2500", \
            "0.1100, 0.3100" \
          );
        }
        rise_transition ("delay_2x2") {
          values ( \
            "0.0550, 0.3500", \
            "0.1200, 0.3800" \
          );
        }
        cell_fall ("delay_2x2") {
          values ( \
            "0.0300, 0.1100", \
            "0.0700, 0.1600" \
          );
        }
        fall_transition ("delay_2x2") {
          values ( \
            "0.0300, 0.1400", \
            "0.0700, 0.1700" \
          );
        }
      }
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
      capacitance : 0.0016;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ( \
            "0.0600, 0.1700", \
            "0.1000, 0.2200" \
          );
        }
        rise_transition ("delay_2x2") {
          values ( \
            "0.0300, 0.2200", \
            "0.0400, 0.2300" \
          );
        }
        cell_fall ("delay_2x2") {
          values ( \
            "0.0550, 0.1300", \
            "0.0950, 0.1700" \
          );
        }
        fall_transition ("delay_2x2") {
          values ( \
            "0.0200, 0.1200", \
            "0.0300, 0.1300" \
          );
        }
      }
    }
  }

}
