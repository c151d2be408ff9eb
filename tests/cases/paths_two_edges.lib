/* Two inverters with scalar tables whose rise and fall delays differ, for the two-edge path tests, and an
   exclusive or whose two conditional arcs give different slews, driving a buffer whose delay follows its input slew */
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
    lu_table_template (slew_2) {
        variable_1 : input_net_transition;
        index_1 ("0.01, 0.2");
    }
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
    cell (nokit__xor2) {
        area : 1;
        pin (A) { direction : input; capacitance : 0.002; }
        pin (B) { direction : input; capacitance : 0.002; }
        pin (X) {
            direction : output;
            function : "A^B";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                when : "!B";
                sdf_cond : "B == 1'b0";
                cell_rise (scalar) { values ("0.030"); }
                cell_fall (scalar) { values ("0.030"); }
                rise_transition (scalar) { values ("0.020"); }
                fall_transition (scalar) { values ("0.020"); }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                when : "B";
                sdf_cond : "B == 1'b1";
                cell_rise (scalar) { values ("0.040"); }
                cell_fall (scalar) { values ("0.040"); }
                rise_transition (scalar) { values ("0.150"); }
                fall_transition (scalar) { values ("0.150"); }
            }
        }
    }
    cell (nokit__slew_buf) {
        area : 1;
        pin (A) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (slew_2) { values ("0.010, 0.200"); }
                cell_fall (slew_2) { values ("0.010, 0.200"); }
                rise_transition (slew_2) { values ("0.030, 0.030"); }
                fall_transition (slew_2) { values ("0.030, 0.030"); }
            }
        }
    }
}
