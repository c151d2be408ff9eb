/* Six cells with pins and functions only, for the gate mapping tests */
library (nokit_six) {
    cell (nokit__a21oi_1) {
        pin (A1) { direction : input; }
        pin (A2) { direction : input; }
        pin (B1) { direction : input; }
        pin (Y) { direction : output; function : "!((A1*A2)+B1)"; }
    }
    cell (nokit__mux2_1) {
        pin (A0) { direction : input; }
        pin (A1) { direction : input; }
        pin (S) { direction : input; }
        pin (X) { direction : output; function : "(A0 S') + (A1 S)"; }
    }
    cell (nokit__o22ai_2) {
        pin (A1) { direction : input; }
        pin (A2) { direction : input; }
        pin (B1) { direction : input; }
        pin (B2) { direction : input; }
        pin (Y) { direction : output; function : "(!A1&!A2) | (!B1&!B2)"; }
    }
    cell (nokit__xor2_1) {
        pin (A) { direction : input; }
        pin (B) { direction : input; }
        pin (X) { direction : output; function : "A^B"; }
    }
    cell (nokit__nand3_1) {
        pin (A) { direction : input; }
        pin (B) { direction : input; }
        pin (C) { direction : input; }
        pin (Y) { direction : output; function : "!(A&B&C)"; }
    }
    cell (nokit__inv_8) {
        pin (A) { direction : input; }
        pin (Y) { direction : output; function : "A'"; }
    }
}
