// Resistor with an undeclared variable

`include "disciplines.vams"

module broken(p, m);
    inout p, m;
    electrical p, m;
    parameter real R = 1e3 from (0:inf);

    analog begin
        I(p, m) <+ V(p, m) / resistance;
    end
endmodule
