# Timed paths at tt_025C_1v80

This copy of build/report/paths.md was written by `make paths` in the CI run of commit 7c61526, and only this line was added to it.

Made by the run of 2026-12-24 13:04 UTC at commit 7c61526.

synth/blend.v is mapped by Yosys and ABC onto each written library, and synth/mixed.v alternates hd and hdll cells. OpenSTA times each design with an input transition of 0.1 ns and an output load of 0.005 pF and reports the worst path of each of its 6 worst endpoints. Each path is simulated at transistor level as a chain deck, whose path delay must lie within 10 % of OpenSTA's. OpenSTA writes an SDF file with six digits, a fresh session reads it back, and every annotated path delay must equal the Liberty-timed one within 0.1 ps.

## Cells of each mapping

| library | cells used |
|---|---|
| sky130hd | sky130_fd_sc_hd__a21oi_1 (3), sky130_fd_sc_hd__inv_8 (5), sky130_fd_sc_hd__mux2_1 (4), sky130_fd_sc_hd__nand3_1 (12), sky130_fd_sc_hd__o22ai_2 (1), sky130_fd_sc_hd__xor2_1 (10) |
| sky130hdll | sky130_fd_sc_hdll__a21oi_1 (3), sky130_fd_sc_hdll__inv_8 (5), sky130_fd_sc_hdll__mux2_1 (4), sky130_fd_sc_hdll__nand3_1 (12), sky130_fd_sc_hdll__o22ai_2 (1), sky130_fd_sc_hdll__xor2_1 (10) |

## Paths

| design | startpoint | endpoint | edges | stages | OpenSTA (ps) | chain deck (ps) | difference (%) |
|---|---|---|---|---|---|---|---|
| blend-hd | b[0] | sum[3] | fall to rise | _32_ (sky130_fd_sc_hd__nand3_1), _33_ (sky130_fd_sc_hd__inv_8), _35_ (sky130_fd_sc_hd__nand3_1), _36_ (sky130_fd_sc_hd__nand3_1), _38_ (sky130_fd_sc_hd__a21oi_1), _42_ (sky130_fd_sc_hd__xor2_1) | 650.52 | 662.96 | +1.91 |
| blend-hd | b[0] | sum[4] | rise to rise | _32_ (sky130_fd_sc_hd__nand3_1), _33_ (sky130_fd_sc_hd__inv_8), _35_ (sky130_fd_sc_hd__nand3_1), _36_ (sky130_fd_sc_hd__nand3_1), _38_ (sky130_fd_sc_hd__a21oi_1), _39_ (sky130_fd_sc_hd__a21oi_1) | 609.76 | 598.05 | -1.92 |
| blend-hd | b[0] | sum[2] | rise to rise | _32_ (sky130_fd_sc_hd__nand3_1), _33_ (sky130_fd_sc_hd__inv_8), _35_ (sky130_fd_sc_hd__nand3_1), _36_ (sky130_fd_sc_hd__nand3_1), _43_ (sky130_fd_sc_hd__xor2_1) | 522.22 | 505.56 | -3.19 |
| blend-hd | b[0] | sum[1] | rise to rise | _32_ (sky130_fd_sc_hd__nand3_1), _33_ (sky130_fd_sc_hd__inv_8), _44_ (sky130_fd_sc_hd__xor2_1) | 382.22 | 365.07 | -4.49 |
| blend-hd | sel | pick[0] | fall to fall | _53_ (sky130_fd_sc_hd__mux2_1) | 250.53 | 251.81 | +0.51 |
| blend-hd | sel | pick[1] | fall to fall | _50_ (sky130_fd_sc_hd__mux2_1) | 250.53 | 251.81 | +0.51 |
| blend-hdll | b[0] | sum[3] | fall to rise | _32_ (sky130_fd_sc_hdll__nand3_1), _33_ (sky130_fd_sc_hdll__inv_8), _35_ (sky130_fd_sc_hdll__nand3_1), _36_ (sky130_fd_sc_hdll__nand3_1), _38_ (sky130_fd_sc_hdll__a21oi_1), _42_ (sky130_fd_sc_hdll__xor2_1) | 683.03 | 697.66 | +2.14 |
| blend-hdll | b[0] | sum[4] | rise to rise | _32_ (sky130_fd_sc_hdll__nand3_1), _33_ (sky130_fd_sc_hdll__inv_8), _35_ (sky130_fd_sc_hdll__nand3_1), _36_ (sky130_fd_sc_hdll__nand3_1), _38_ (sky130_fd_sc_hdll__a21oi_1), _39_ (sky130_fd_sc_hdll__a21oi_1) | 654.14 | 638.51 | -2.39 |
| blend-hdll | b[0] | sum[2] | rise to rise | _32_ (sky130_fd_sc_hdll__nand3_1), _33_ (sky130_fd_sc_hdll__inv_8), _35_ (sky130_fd_sc_hdll__nand3_1), _36_ (sky130_fd_sc_hdll__nand3_1), _43_ (sky130_fd_sc_hdll__xor2_1) | 559.36 | 538.69 | -3.70 |
| blend-hdll | b[0] | sum[1] | rise to rise | _32_ (sky130_fd_sc_hdll__nand3_1), _33_ (sky130_fd_sc_hdll__inv_8), _44_ (sky130_fd_sc_hdll__xor2_1) | 410.65 | 387.47 | -5.65 |
| blend-hdll | a[0] | pick[0] | fall to fall | _51_ (sky130_fd_sc_hdll__xor2_1), _53_ (sky130_fd_sc_hdll__mux2_1) | 355.61 | 352.46 | -0.88 |
| blend-hdll | a[1] | pick[1] | fall to fall | _48_ (sky130_fd_sc_hdll__xor2_1), _50_ (sky130_fd_sc_hdll__mux2_1) | 355.61 | 352.46 | -0.88 |
| mixed | in1 | y1 | fall to fall | u1 (sky130_fd_sc_hd__inv_8), u2 (sky130_fd_sc_hdll__nand3_1), u3 (sky130_fd_sc_hd__a21oi_1), u4 (sky130_fd_sc_hdll__o22ai_2), u5 (sky130_fd_sc_hd__xor2_1), u6 (sky130_fd_sc_hdll__mux2_1) | 1028.19 | 1076.49 | +4.70 |
| mixed | in1 | y2 | fall to fall | v1 (sky130_fd_sc_hdll__inv_8), v2 (sky130_fd_sc_hd__nand3_1), v3 (sky130_fd_sc_hdll__a21oi_1), v4 (sky130_fd_sc_hd__o22ai_2), v5 (sky130_fd_sc_hdll__xor2_1), v6 (sky130_fd_sc_hd__mux2_1) | 616.00 | 604.43 | -1.88 |
| mixed | in1 | y3 | fall to fall | u1 (sky130_fd_sc_hd__inv_8), u2 (sky130_fd_sc_hdll__nand3_1), u3 (sky130_fd_sc_hd__a21oi_1), w1 (sky130_fd_sc_hdll__inv_8) | 509.65 | 530.91 | +4.17 |

## SDF

| design | SDF file | largest difference of an annotated path (ps) |
|---|---|---|
| blend-hd | blend-hd.sdf | 0.0010 |
| blend-hdll | blend-hdll.sdf | 0.0010 |
| mixed | mixed.sdf | 0.0000 |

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

| design | endpoint with no timed path | missing arcs in its fan-in |
|---|---|---|
| mixed | y4 | w2/A0, w2/A1 |

## Problems

None.
