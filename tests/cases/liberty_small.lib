/* small library for the parser */
library ("demo_lib") {
    define(driver_model,library,string);
    technology("cmos");
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    slew_upper_threshold_pct_rise :  80.00000000;
    default_wire_load : "Small" ;
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    cell ("demo_inv") {
        area : 3.7536;  /* from LEF */
        pin ("Y") {
            direction : "output";
            function : "(!A&!B) | C";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, \
                        0.1500000000");
                    index_2("0.0005, 0.0012, 0.0480");
                    values("0.011, 0.012, 0.013", \
                        "-0.021, 0.022, 0.023");
                }
            }
        }
        leakage_power () {
            value : 0.0017;
        }
    }
}
