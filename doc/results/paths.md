# Timed paths at tt_025C_1v80

Made by the run of 2026-12-25 02:03 UTC at commit 19a63da.

synth/blend.v is mapped by Yosys and ABC onto each written library, and synth/mixed.v alternates hd and hdll cells. OpenSTA times each of them with an input transition of 0.1 ns and an output load of 0.005 pF and reports the worst path of each of its 6 worst endpoints.

synth/xorchain.v is timed at input transitions of 0.6 and 0.05 ns, with a load of 0.005 pF and port loads r1 0.001, r2 0.001, r3 0.001, r4 0.001, r5 0.001, r6 0.001, r7 0.001, r8 0.001 pF, on the rising and the falling path from in to out.

Each path is simulated at transistor level as a chain deck. OpenSTA's path delay and the chain deck's may differ by at most 10 % of either, and the tables give OpenSTA's error against the chain deck. OpenSTA writes an SDF file with six digits, a fresh session reads it back, and every annotated path delay must equal the Liberty-timed one within 0.1 ps.

## Cells of each mapping

| library | cells used |
|---|---|
| sky130hd | sky130_fd_sc_hd__a21oi_1 (3), sky130_fd_sc_hd__inv_8 (5), sky130_fd_sc_hd__mux2_1 (4), sky130_fd_sc_hd__nand3_1 (12), sky130_fd_sc_hd__o22ai_2 (1), sky130_fd_sc_hd__xor2_1 (10) |
| sky130hdll | sky130_fd_sc_hdll__a21oi_1 (3), sky130_fd_sc_hdll__inv_8 (5), sky130_fd_sc_hdll__mux2_1 (4), sky130_fd_sc_hdll__nand3_1 (12), sky130_fd_sc_hdll__o22ai_2 (1), sky130_fd_sc_hdll__xor2_1 (10) |

## Paths

| design | startpoint | endpoint | edges | stages | OpenSTA (ps) | chain deck (ps) | OpenSTA's error (%) |
|---|---|---|---|---|---|---|---|
| blend-hd | b[0] | sum[3] | fall to rise | _32_ (sky130_fd_sc_hd__nand3_1), _33_ (sky130_fd_sc_hd__inv_8), _35_ (sky130_fd_sc_hd__nand3_1), _36_ (sky130_fd_sc_hd__nand3_1), _38_ (sky130_fd_sc_hd__a21oi_1), _42_ (sky130_fd_sc_hd__xor2_1) | 650.52 | 662.94 | -1.87 |
| blend-hd | b[0] | sum[4] | rise to rise | _32_ (sky130_fd_sc_hd__nand3_1), _33_ (sky130_fd_sc_hd__inv_8), _35_ (sky130_fd_sc_hd__nand3_1), _36_ (sky130_fd_sc_hd__nand3_1), _38_ (sky130_fd_sc_hd__a21oi_1), _39_ (sky130_fd_sc_hd__a21oi_1) | 609.76 | 598.16 | +1.94 |
| blend-hd | b[0] | sum[2] | rise to rise | _32_ (sky130_fd_sc_hd__nand3_1), _33_ (sky130_fd_sc_hd__inv_8), _35_ (sky130_fd_sc_hd__nand3_1), _36_ (sky130_fd_sc_hd__nand3_1), _43_ (sky130_fd_sc_hd__xor2_1) | 522.22 | 505.57 | +3.29 |
| blend-hd | b[0] | sum[1] | rise to rise | _32_ (sky130_fd_sc_hd__nand3_1), _33_ (sky130_fd_sc_hd__inv_8), _44_ (sky130_fd_sc_hd__xor2_1) | 382.22 | 365.06 | +4.70 |
| blend-hd | sel | pick[0] | fall to fall | _53_ (sky130_fd_sc_hd__mux2_1) | 250.53 | 251.81 | -0.51 |
| blend-hd | sel | pick[1] | fall to fall | _50_ (sky130_fd_sc_hd__mux2_1) | 250.53 | 251.81 | -0.51 |
| blend-hdll | b[0] | sum[3] | fall to rise | _32_ (sky130_fd_sc_hdll__nand3_1), _33_ (sky130_fd_sc_hdll__inv_8), _35_ (sky130_fd_sc_hdll__nand3_1), _36_ (sky130_fd_sc_hdll__nand3_1), _38_ (sky130_fd_sc_hdll__a21oi_1), _42_ (sky130_fd_sc_hdll__xor2_1) | 683.03 | 697.65 | -2.10 |
| blend-hdll | b[0] | sum[4] | rise to rise | _32_ (sky130_fd_sc_hdll__nand3_1), _33_ (sky130_fd_sc_hdll__inv_8), _35_ (sky130_fd_sc_hdll__nand3_1), _36_ (sky130_fd_sc_hdll__nand3_1), _38_ (sky130_fd_sc_hdll__a21oi_1), _39_ (sky130_fd_sc_hdll__a21oi_1) | 654.14 | 638.64 | +2.43 |
| blend-hdll | b[0] | sum[2] | rise to rise | _32_ (sky130_fd_sc_hdll__nand3_1), _33_ (sky130_fd_sc_hdll__inv_8), _35_ (sky130_fd_sc_hdll__nand3_1), _36_ (sky130_fd_sc_hdll__nand3_1), _43_ (sky130_fd_sc_hdll__xor2_1) | 559.36 | 538.70 | +3.84 |
| blend-hdll | b[0] | sum[1] | rise to rise | _32_ (sky130_fd_sc_hdll__nand3_1), _33_ (sky130_fd_sc_hdll__inv_8), _44_ (sky130_fd_sc_hdll__xor2_1) | 410.65 | 387.46 | +5.99 |
| blend-hdll | a[0] | pick[0] | fall to fall | _51_ (sky130_fd_sc_hdll__xor2_1), _53_ (sky130_fd_sc_hdll__mux2_1) | 355.61 | 352.46 | +0.89 |
| blend-hdll | a[1] | pick[1] | fall to fall | _48_ (sky130_fd_sc_hdll__xor2_1), _50_ (sky130_fd_sc_hdll__mux2_1) | 355.61 | 352.46 | +0.89 |
| mixed | in1 | y1 | fall to fall | u1 (sky130_fd_sc_hd__inv_8), u2 (sky130_fd_sc_hdll__nand3_1), u3 (sky130_fd_sc_hd__a21oi_1), u4 (sky130_fd_sc_hdll__o22ai_2), u5 (sky130_fd_sc_hd__xor2_1), u6 (sky130_fd_sc_hdll__mux2_1) | 1028.19 | 1072.73 | -4.15 |
| mixed | in1 | y2 | fall to fall | v1 (sky130_fd_sc_hdll__inv_8), v2 (sky130_fd_sc_hd__nand3_1), v3 (sky130_fd_sc_hdll__a21oi_1), v4 (sky130_fd_sc_hd__o22ai_2), v5 (sky130_fd_sc_hdll__xor2_1), v6 (sky130_fd_sc_hd__mux2_1) | 616.00 | 604.43 | +1.91 |
| mixed | in1 | y3 | fall to fall | u1 (sky130_fd_sc_hd__inv_8), u2 (sky130_fd_sc_hdll__nand3_1), u3 (sky130_fd_sc_hd__a21oi_1), w1 (sky130_fd_sc_hdll__inv_8) | 509.65 | 530.91 | -4.00 |
| xorchain-0.6ns | in | out | rise to rise | s1 (sky130_fd_sc_hd__xor2_1), s2 (sky130_fd_sc_hdll__xor2_1), s3 (sky130_fd_sc_hd__xor2_1), s4 (sky130_fd_sc_hdll__xor2_1), s5 (sky130_fd_sc_hd__xor2_1), s6 (sky130_fd_sc_hdll__xor2_1), s7 (sky130_fd_sc_hd__xor2_1), s8 (sky130_fd_sc_hdll__xor2_1) | 1726.76 | 1819.39 | -5.09 |
| xorchain-0.6ns | in | out | fall to fall | s1 (sky130_fd_sc_hd__xor2_1), s2 (sky130_fd_sc_hdll__xor2_1), s3 (sky130_fd_sc_hd__xor2_1), s4 (sky130_fd_sc_hdll__xor2_1), s5 (sky130_fd_sc_hd__xor2_1), s6 (sky130_fd_sc_hdll__xor2_1), s7 (sky130_fd_sc_hd__xor2_1), s8 (sky130_fd_sc_hdll__xor2_1) | 1299.94 | 1285.88 | +1.09 |
| xorchain-0.05ns | in | out | rise to rise | s1 (sky130_fd_sc_hd__xor2_1), s2 (sky130_fd_sc_hdll__xor2_1), s3 (sky130_fd_sc_hd__xor2_1), s4 (sky130_fd_sc_hdll__xor2_1), s5 (sky130_fd_sc_hd__xor2_1), s6 (sky130_fd_sc_hdll__xor2_1), s7 (sky130_fd_sc_hd__xor2_1), s8 (sky130_fd_sc_hdll__xor2_1) | 1674.07 | 1766.58 | -5.24 |
| xorchain-0.05ns | in | out | fall to fall | s1 (sky130_fd_sc_hd__xor2_1), s2 (sky130_fd_sc_hdll__xor2_1), s3 (sky130_fd_sc_hd__xor2_1), s4 (sky130_fd_sc_hdll__xor2_1), s5 (sky130_fd_sc_hd__xor2_1), s6 (sky130_fd_sc_hdll__xor2_1), s7 (sky130_fd_sc_hd__xor2_1), s8 (sky130_fd_sc_hdll__xor2_1) | 1128.75 | 1115.84 | +1.16 |

## Stages of the paths between two ports

The input slew is OpenSTA's, in the units of the stage's library; a chain deck's stage delay runs from the input's threshold to the output's.

| design | input edge | stage | edges | input slew (ps) | OpenSTA (ps) | chain deck (ps) | OpenSTA's error (%) |
|---|---|---|---|---|---|---|---|
| xorchain-0.6ns | rise | s1/A (sky130_fd_sc_hd__xor2_1) | rise to rise | 600.00 | 236.75 | 248.84 | -4.86 |
| xorchain-0.6ns | rise | s2/B (sky130_fd_sc_hdll__xor2_1) | rise to rise | 249.29 | 209.75 | 218.06 | -3.81 |
| xorchain-0.6ns | rise | s3/A (sky130_fd_sc_hd__xor2_1) | rise to rise | 189.09 | 210.77 | 227.21 | -7.24 |
| xorchain-0.6ns | rise | s4/B (sky130_fd_sc_hdll__xor2_1) | rise to rise | 248.64 | 209.69 | 218.06 | -3.84 |
| xorchain-0.6ns | rise | s5/A (sky130_fd_sc_hd__xor2_1) | rise to rise | 189.11 | 210.77 | 227.22 | -7.24 |
| xorchain-0.6ns | rise | s6/B (sky130_fd_sc_hdll__xor2_1) | rise to rise | 248.64 | 209.69 | 218.05 | -3.84 |
| xorchain-0.6ns | rise | s7/A (sky130_fd_sc_hd__xor2_1) | rise to rise | 189.11 | 210.77 | 227.23 | -7.25 |
| xorchain-0.6ns | rise | s8/B (sky130_fd_sc_hdll__xor2_1) | rise to rise | 248.64 | 228.59 | 234.71 | -2.61 |
| xorchain-0.6ns | fall | s1/A (sky130_fd_sc_hd__xor2_1) | fall to fall | 600.00 | 311.14 | 306.29 | +1.58 |
| xorchain-0.6ns | fall | s2/B (sky130_fd_sc_hdll__xor2_1) | fall to fall | 75.80 | 140.65 | 139.18 | +1.05 |
| xorchain-0.6ns | fall | s3/A (sky130_fd_sc_hd__xor2_1) | fall to fall | 50.64 | 143.87 | 140.97 | +2.06 |
| xorchain-0.6ns | fall | s4/B (sky130_fd_sc_hdll__xor2_1) | fall to fall | 63.98 | 137.01 | 136.61 | +0.29 |
| xorchain-0.6ns | fall | s5/A (sky130_fd_sc_hd__xor2_1) | fall to fall | 50.59 | 143.85 | 140.98 | +2.04 |
| xorchain-0.6ns | fall | s6/B (sky130_fd_sc_hdll__xor2_1) | fall to fall | 63.98 | 137.01 | 136.61 | +0.30 |
| xorchain-0.6ns | fall | s7/A (sky130_fd_sc_hd__xor2_1) | fall to fall | 50.59 | 143.85 | 140.99 | +2.03 |
| xorchain-0.6ns | fall | s8/B (sky130_fd_sc_hdll__xor2_1) | fall to fall | 63.98 | 142.55 | 144.25 | -1.18 |
| xorchain-0.05ns | rise | s1/A (sky130_fd_sc_hd__xor2_1) | rise to rise | 50.00 | 184.13 | 196.08 | -6.10 |
| xorchain-0.05ns | rise | s2/B (sky130_fd_sc_hdll__xor2_1) | rise to rise | 248.49 | 209.67 | 218.05 | -3.84 |
| xorchain-0.05ns | rise | s3/A (sky130_fd_sc_hd__xor2_1) | rise to rise | 189.11 | 210.77 | 227.21 | -7.23 |
| xorchain-0.05ns | rise | s4/B (sky130_fd_sc_hdll__xor2_1) | rise to rise | 248.64 | 209.69 | 218.06 | -3.84 |
| xorchain-0.05ns | rise | s5/A (sky130_fd_sc_hd__xor2_1) | rise to rise | 189.11 | 210.77 | 227.20 | -7.23 |
| xorchain-0.05ns | rise | s6/B (sky130_fd_sc_hdll__xor2_1) | rise to rise | 248.64 | 209.69 | 218.05 | -3.84 |
| xorchain-0.05ns | rise | s7/A (sky130_fd_sc_hd__xor2_1) | rise to rise | 189.11 | 210.77 | 227.21 | -7.23 |
| xorchain-0.05ns | rise | s8/B (sky130_fd_sc_hdll__xor2_1) | rise to rise | 248.64 | 228.59 | 234.72 | -2.61 |
| xorchain-0.05ns | fall | s1/A (sky130_fd_sc_hd__xor2_1) | fall to fall | 50.00 | 143.61 | 138.92 | +3.38 |
| xorchain-0.05ns | fall | s2/B (sky130_fd_sc_hdll__xor2_1) | fall to fall | 63.98 | 137.01 | 136.51 | +0.37 |
| xorchain-0.05ns | fall | s3/A (sky130_fd_sc_hd__xor2_1) | fall to fall | 50.59 | 143.85 | 140.98 | +2.04 |
| xorchain-0.05ns | fall | s4/B (sky130_fd_sc_hdll__xor2_1) | fall to fall | 63.98 | 137.01 | 136.60 | +0.30 |
| xorchain-0.05ns | fall | s5/A (sky130_fd_sc_hd__xor2_1) | fall to fall | 50.59 | 143.85 | 140.98 | +2.03 |
| xorchain-0.05ns | fall | s6/B (sky130_fd_sc_hdll__xor2_1) | fall to fall | 63.98 | 137.01 | 136.60 | +0.30 |
| xorchain-0.05ns | fall | s7/A (sky130_fd_sc_hd__xor2_1) | fall to fall | 50.59 | 143.85 | 140.99 | +2.03 |
| xorchain-0.05ns | fall | s8/B (sky130_fd_sc_hdll__xor2_1) | fall to fall | 63.98 | 142.55 | 144.24 | -1.17 |

## SDF

| design | SDF file | largest difference of an annotated path (ps) |
|---|---|---|
| blend-hd | blend-hd.sdf | 0.0010 |
| blend-hdll | blend-hdll.sdf | 0.0010 |
| mixed | mixed.sdf | 0.0000 |
| xorchain-0.6ns | xorchain-0.6ns.sdf | 0.0010 |
| xorchain-0.05ns | xorchain-0.05ns.sdf | 0.0000 |

## Arcs the libraries lack

An instance input with no arc to its output is not timed through. Each stands beside the row of signoff/pending that lists its arc, and each endpoint with no timed path beside the missing arcs in its fan-in.

| design | instance input | cell | pending row |
|---|---|---|---|
| blend-hd | _47_/A0 to X | sky130_fd_sc_hd__mux2_1 | sky130_fd_sc_hd__mux2_1/tt_025C_1v80/A0-X/positive/fall |
| blend-hd | _47_/A1 to X | sky130_fd_sc_hd__mux2_1 | sky130_fd_sc_hd__mux2_1/tt_025C_1v80/A1-X/positive/fall |
| blend-hd | _50_/A0 to X | sky130_fd_sc_hd__mux2_1 | sky130_fd_sc_hd__mux2_1/tt_025C_1v80/A0-X/positive/fall |
| blend-hd | _50_/A1 to X | sky130_fd_sc_hd__mux2_1 | sky130_fd_sc_hd__mux2_1/tt_025C_1v80/A1-X/positive/fall |
| blend-hd | _53_/A0 to X | sky130_fd_sc_hd__mux2_1 | sky130_fd_sc_hd__mux2_1/tt_025C_1v80/A0-X/positive/fall |
| blend-hd | _53_/A1 to X | sky130_fd_sc_hd__mux2_1 | sky130_fd_sc_hd__mux2_1/tt_025C_1v80/A1-X/positive/fall |
| blend-hd | _58_/A0 to X | sky130_fd_sc_hd__mux2_1 | sky130_fd_sc_hd__mux2_1/tt_025C_1v80/A0-X/positive/fall |
| blend-hd | _58_/A1 to X | sky130_fd_sc_hd__mux2_1 | sky130_fd_sc_hd__mux2_1/tt_025C_1v80/A1-X/positive/fall |
| mixed | v6/A0 to X | sky130_fd_sc_hd__mux2_1 | sky130_fd_sc_hd__mux2_1/tt_025C_1v80/A0-X/positive/fall |
| mixed | v6/A1 to X | sky130_fd_sc_hd__mux2_1 | sky130_fd_sc_hd__mux2_1/tt_025C_1v80/A1-X/positive/fall |
| mixed | w2/A0 to X | sky130_fd_sc_hd__mux2_1 | sky130_fd_sc_hd__mux2_1/tt_025C_1v80/A0-X/positive/fall |
| mixed | w2/A1 to X | sky130_fd_sc_hd__mux2_1 | sky130_fd_sc_hd__mux2_1/tt_025C_1v80/A1-X/positive/fall |

| design | endpoint with no timed path | missing arcs in its fan-in, with their pending rows |
|---|---|---|
| mixed | y4 | w2/A0 (sky130_fd_sc_hd__mux2_1/tt_025C_1v80/A0-X/positive/fall), w2/A1 (sky130_fd_sc_hd__mux2_1/tt_025C_1v80/A1-X/positive/fall) |

## Problems

None.
