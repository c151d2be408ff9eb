/* Two inverters with scalar tables whose rise and fall delays differ, for the two-edge path tests */
library (nokit_edges) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    nom_temperature : 25;
    nom_process : 1;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    cell (nokit__slow_fall) {
        area : 1;
        pin (A) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (scalar) { values ("0.010"); }
                cell_fall (scalar) { values ("0.020"); }
                rise_transition (scalar) { values ("0.030"); }
                fall_transition (scalar) { values ("0.040"); }
            }
        }
    }
    cell (nokit__slower_fall) {
        area : 1;
        pin (A) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (scalar) { values ("0.005"); }
                cell_fall (scalar) { values ("0.040"); }
                rise_transition (scalar) { values ("0.030"); }
                fall_transition (scalar) { values ("0.040"); }
            }
        }
    }
}
