# Layout devices of sky130_fd_sc_hd__dlxtp_1

Source: Magic extraction of `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__dlxtp_1.mag`, mapped one-to-one onto the subckt in `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`.

Border device: first (`left`) or last (`right`) gate column of its N or P diffusion row, whose diffusion edge faces the cell boundary. x is the gate centre line from the cell origin.

| device | type | model | W (um) | L (um) | gate x (um) | border | g | d | s |
|---|---|---|---:|---:|---:|---|---|---|---|
| X0 | pfet | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 3.145 |  | a_193_47# | a_560_47# | a_644_413# |
| X1 | pfet | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 4.590 |  | a_560_47# | a_713_21# | VPWR |
| X2 | nfet | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 3.220 |  | a_27_47# | a_560_47# | a_659_47# |
| X3 | pfet | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 2.725 |  | a_27_47# | a_465_369# | a_560_47# |
| X4 | pfet | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 2.250 |  | a_299_47# | VPWR | a_465_369# |
| X5 | pfet | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 3.640 |  | a_713_21# | a_644_413# | VPWR |
| X6 | nfet | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 4.590 |  | a_560_47# | a_713_21# | VGND |
| X7 | pfet | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 1.830 |  | D | a_299_47# | VPWR |
| X8 | nfet | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 5.025 | right | a_713_21# | VGND | Q |
| X9 | nfet | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 2.250 |  | a_299_47# | VGND | a_465_47# |
| X10 | nfet | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 3.640 |  | a_713_21# | a_659_47# | VGND |
| X11 | nfet | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.890 |  | a_27_47# | VGND | a_193_47# |
| X12 | nfet | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.470 | left | GATE | a_27_47# | VGND |
| X13 | pfet | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 0.470 | left | GATE | a_27_47# | VPWR |
| X14 | pfet | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 0.890 |  | a_27_47# | VPWR | a_193_47# |
| X15 | nfet | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1.830 |  | D | a_299_47# | VGND |
| X16 | nfet | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 2.725 |  | a_193_47# | a_465_47# | a_560_47# |
| X17 | pfet | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 5.025 | right | a_713_21# | VPWR | Q |

Border devices: NMOS X8, X12; PMOS X13, X17 (2 N + 2 P of 18).

LVS (netgen, extracted vs shipped netlist): match: Final result: Circuits match uniquely.
