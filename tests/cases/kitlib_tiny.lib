/* kitlib_tiny.lib  one inverter, in units other than the kit's */
library ("kitlib_tiny") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1mV";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit(1, "ff");
    default_operating_conditions : "typical";
    nom_process : 1.0;
    nom_temperature : 27.0;
    nom_voltage : 1800.0;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 48.0;
    output_threshold_pct_rise : 52.0;
    output_threshold_pct_fall : 46.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 30.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_derate_from_library : 1.0;

    lu_table_template ("delay_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("waveform_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("waveform_3_3") {
        driver_waveform_name : "ramp";
        index_1("10, 20, 100");
        index_2("0, 0.5, 1");
        values("0, 10, 20", "0, 15, 30", "0, 75, 150");
    }

    cell ("kitlib_inv") {
        area : 1.0;
        pin ("A") {
            direction : "input";
            capacitance : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 40.0;
            timing () {
                related_pin : "A";
                cell_rise ("delay_3_3") {
                    index_1("10, 30, 100");
                    index_2("1, 8, 40");
                    values("6, 9, 30", "8, 12, 33", "14, 18, 40");
                }
                cell_fall ("delay_3_3") {
                    index_1("10, 30, 100");
                    index_2("1, 8, 40");
                    values("5, 8, 26", "7, 10, 29", "12, 15, 35");
                }
                rise_transition ("delay_3_3") {
                    index_1("10, 30, 100");
                    index_2("1, 8, 40");
                    values("8, 15, 52", "12, 18, 54", "30, 34, 64");
                }
                fall_transition ("delay_3_3") {
                    index_1("10, 30, 100");
                    index_2("1, 8, 40");
                    values("7, 12, 44", "11, 16, 46", "28, 31, 55");
                }
            }
        }
    }
}
