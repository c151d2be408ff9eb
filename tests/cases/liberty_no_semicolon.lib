library ("demo_lib") {
    time_unit : "1ns"
    cell ("demo_inv") {
        area : 3.7536;
    }
}
