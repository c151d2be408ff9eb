// Mixed logic for the mapping check

module blend (
    input  [3:0] a,
    input  [3:0] b,
    input  [3:0] c,
    input  [3:0] d,
    input        sel,
    output [4:0] sum,
    output [3:0] pick,
    output       aoi,
    output       oai
);
    assign sum = a + b;
    assign pick = sel ? (a ^ c) : ~(b & d);
    assign aoi = ~((a[0] & c[1]) | d[2]);
    assign oai = ~((b[1] | c[2]) & (d[0] | a[3]));
endmodule
