# Crossings

Written by `make crossings` from the tables of `signoff sim benches/crossings.toml BENCH --corner C`
(run on 2026-12-26). The block benches simulate schematics; the ringdown bench simulates int_bp as
extracted by Magic and the other blocks from their schematics. Every row is listed, failures too.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Non-overlap of p1 and p2, and of p1d and p2d, at the 50 % points (transistors) | at least 1.5, at most 4 | 2.7954 | ns | ff_lowv_hot | 2.7954 | 2.7954 | met on the schematic |
| Least lag of a delayed phase behind its phase, either edge (transistors) | at least 0.5 | 0.63242 | ns | ff_lowv_hot | 0.63242 | 0.63242 | met on the schematic |
| Greatest lag of a delayed phase behind its phase, either edge (transistors) | at most 1 | 0.70979 | ns | ff_lowv_hot | 0.70979 | 0.70979 | met on the schematic |
| p1 high in the middle of clk high, so that bp is valid at clk's falling edge (transistors) | at least 1 | 1 |  | ff_lowv_hot | 1 | 1 | met on the schematic |
| Clock generator supply power into its macro loads (transistors) | at most 0.3 | 0.10301 | mW | ff_lowv_hot | 0.10301 | 0.10301 | met on the schematic |
| Non-overlap of p1 and p2, and of p1d and p2d, at the 50 % points (transistors) | at least 1.5, at most 4 | 2.1811 | ns | ss_highv_cold | 2.1811 | 2.1811 | met on the schematic |
| Least lag of a delayed phase behind its phase, either edge (transistors) | at least 0.5 | 0.73181 | ns | ss_highv_cold | 0.73181 | 0.73181 | met on the schematic |
| Greatest lag of a delayed phase behind its phase, either edge (transistors) | at most 1 | 0.78673 | ns | ss_highv_cold | 0.78673 | 0.78673 | met on the schematic |
| p1 high in the middle of clk high, so that bp is valid at clk's falling edge (transistors) | at least 1 | 1 |  | ss_highv_cold | 1 | 1 | met on the schematic |
| Clock generator supply power into its macro loads (transistors) | at most 0.3 | 0.11841 | mW | ss_highv_cold | 0.11841 | 0.11841 | met on the schematic |
| Non-overlap of p1 and p2, and of p1d and p2d, at the 50 % points (transistors) | at least 1.5, at most 4 | 3.5321 | ns | ss_rc_low | 3.5321 | 3.5321 | met on the schematic |
| Least lag of a delayed phase behind its phase, either edge (transistors) | at least 0.5 | 0.77276 | ns | ss_rc_low | 0.77276 | 0.77276 | met on the schematic |
| Greatest lag of a delayed phase behind its phase, either edge (transistors) | at most 1 | 0.84435 | ns | ss_rc_low | 0.84435 | 0.84435 | met on the schematic |
| p1 high in the middle of clk high, so that bp is valid at clk's falling edge (transistors) | at least 1 | 1 |  | ss_rc_low | 1 | 1 | met on the schematic |
| Clock generator supply power into its macro loads (transistors) | at most 0.3 | 0.087409 | mW | ss_rc_low | 0.087409 | 0.087409 | met on the schematic |
| Non-overlap of p1 and p2, and of p1d and p2d, at the 50 % points (transistors) | at least 1.5, at most 4 | 1.8035 | ns | ff_rc_high | 1.8035 | 1.8035 | met on the schematic |
| Least lag of a delayed phase behind its phase, either edge (transistors) | at least 0.5 | 0.64331 | ns | ff_rc_high | 0.64331 | 0.64331 | met on the schematic |
| Greatest lag of a delayed phase behind its phase, either edge (transistors) | at most 1 | 0.66069 | ns | ff_rc_high | 0.66069 | 0.66069 | met on the schematic |
| p1 high in the middle of clk high, so that bp is valid at clk's falling edge (transistors) | at least 1 | 1 |  | ff_rc_high | 1 | 1 | met on the schematic |
| Clock generator supply power into its macro loads (transistors) | at most 0.3 | 0.12638 | mW | ff_rc_high | 0.12638 | 0.12638 | met on the schematic |
| Tgate on-resistance, worst over 0.3 to 1.3 V, so that R_on C25 stays under 5 ns with C25 at 10.4 pF (transistors) | at most 480 | 122.88 | Ohm | ff_lowv_hot | 122.88 | 122.88 | met on the schematic |
| Tgate on-resistance, worst over 0.3 to 1.3 V, so that R_on C25 stays under 5 ns with C25 at 10.4 pF (transistors) | at most 480 | 114.03 | Ohm | ss_highv_cold | 114.03 | 114.03 | met on the schematic |
| Tgate on-resistance, worst over 0.3 to 1.3 V, so that R_on C25 stays under 5 ns with C25 at 10.4 pF (transistors) | at most 480 | 204.6 | Ohm | ss_rc_low | 204.6 | 204.6 | met on the schematic |
| Tgate on-resistance, worst over 0.3 to 1.3 V, so that R_on C25 stays under 5 ns with C25 at 10.4 pF (transistors) | at most 480 | 71.237 | Ohm | ff_rc_high | 71.237 | 71.237 | met on the schematic |
| OTA differential phase margin under integrator loading, both phases (transistors) | at least 60 | 82.469 | deg | ff_lowv_hot | 82.469 | 82.469 | met on the schematic |
| OTA common-mode loop phase margin, switched-capacitor CMFB frozen in each phase (transistors) | at least 45 | 87.784 | deg | ff_lowv_hot | 87.784 | 87.784 | met on the schematic |
| OTA open-loop DC gain, loaded (transistors) | at least 45 | 50.352 | dB | ff_lowv_hot | 50.352 | 50.352 | met on the schematic |
| OTA gain-bandwidth product at 2 MHz into the int_bp phase-e load (transistors) | at least 60 | 86.804 | MHz | ff_lowv_hot | 86.804 | 86.804 | met on the schematic |
| Headroom across the OTA's tail source at its operating point (transistors) | at least 0.25 | 0.54871 | V | ff_lowv_hot | 0.54871 | 0.54871 | met on the schematic |
| OTA differential phase margin under integrator loading, both phases (transistors) | at least 60 | 82.255 | deg | ss_highv_cold | 82.255 | 82.255 | met on the schematic |
| OTA common-mode loop phase margin, switched-capacitor CMFB frozen in each phase (transistors) | at least 45 | 86.006 | deg | ss_highv_cold | 86.006 | 86.006 | met on the schematic |
| OTA open-loop DC gain, loaded (transistors) | at least 45 | 58.127 | dB | ss_highv_cold | 58.127 | 58.127 | met on the schematic |
| OTA gain-bandwidth product at 2 MHz into the int_bp phase-e load (transistors) | at least 60 | 63.973 | MHz | ss_highv_cold | 63.973 | 63.973 | met on the schematic |
| Headroom across the OTA's tail source at its operating point (transistors) | at least 0.25 | 0.53946 | V | ss_highv_cold | 0.53946 | 0.53946 | met on the schematic |
| OTA differential phase margin under integrator loading, both phases (transistors) | at least 60 | 80.645 | deg | ss_rc_low | 80.645 | 80.645 | met on the schematic |
| OTA common-mode loop phase margin, switched-capacitor CMFB frozen in each phase (transistors) | at least 45 | 87.669 | deg | ss_rc_low | 87.669 | 87.669 | met on the schematic |
| OTA open-loop DC gain, loaded (transistors) | at least 45 | 56.175 | dB | ss_rc_low | 56.175 | 56.175 | met on the schematic |
| OTA gain-bandwidth product at 2 MHz into the int_bp phase-e load (transistors) | at least 60 | 97.52 | MHz | ss_rc_low | 97.52 | 97.52 | met on the schematic |
| Headroom across the OTA's tail source at its operating point (transistors) | at least 0.25 | 0.44255 | V | ss_rc_low | 0.44255 | 0.44255 | met on the schematic |
| OTA differential phase margin under integrator loading, both phases (transistors) | at least 60 | 83.727 | deg | ff_rc_high | 83.727 | 83.727 | met on the schematic |
| OTA common-mode loop phase margin, switched-capacitor CMFB frozen in each phase (transistors) | at least 45 | 85.972 | deg | ff_rc_high | 85.972 | 85.972 | met on the schematic |
| OTA open-loop DC gain, loaded (transistors) | at least 45 | 51.922 | dB | ff_rc_high | 51.922 | 51.922 | met on the schematic |
| OTA gain-bandwidth product at 2 MHz into the int_bp phase-e load (transistors) | at least 60 | 57.622 | MHz | ff_rc_high | 57.622 | 57.622 | missed on the schematic |
| Headroom across the OTA's tail source at its operating point (transistors) | at least 0.25 | 0.66152 | V | ff_rc_high | 0.66152 | 0.66152 | met on the schematic |
| Bias generator start-up: time from the supply ramp's end to 95% of the final bias current (transistors) | at most 5 | 0.32226 | us | ff_lowv_hot | 0.32226 | 0.32226 | met on the schematic |
| Bias generator start-up: time from the supply ramp's end to 95% of the final bias current (transistors) | at most 5 | 0.42295 | us | ss_highv_cold | 0.42295 | 0.42295 | met on the schematic |
| Bias generator start-up: time from the supply ramp's end to 95% of the final bias current (transistors) | at most 5 | 0.48944 | us | ss_rc_low | 0.48944 | 0.48944 | met on the schematic |
| Bias generator start-up: time from the supply ramp's end to 95% of the final bias current (transistors) | at most 5 | 0.3904 | us | ff_rc_high | 0.3904 | 0.3904 | met on the schematic |
| Ring-down centre frequency before trim, codes 8/8, typical (transistors) | at least 485, at most 515 | 489.99 | kHz | ff_lowv_hot | 489.99 | 489.99 | met on the schematic |
| Ring-down centre frequency before trim, codes 8/8, inside the trim's reach (transistors) | at least 465, at most 535 | 489.99 | kHz | ff_lowv_hot | 489.99 | 489.99 | met on the schematic |
| Ring-down centre frequency before trim, codes 8/8, typical (transistors) | at least 485, at most 515 | 493.59 | kHz | ss_highv_cold | 493.59 | 493.59 | met on the schematic |
| Ring-down centre frequency before trim, codes 8/8, inside the trim's reach (transistors) | at least 465, at most 535 | 493.59 | kHz | ss_highv_cold | 493.59 | 493.59 | met on the schematic |
| Ring-down centre frequency before trim, codes 8/8, typical (transistors) | at least 485, at most 515 | 491.99 | kHz | ss_rc_low | 491.99 | 491.99 | met on the schematic |
| Ring-down centre frequency before trim, codes 8/8, inside the trim's reach (transistors) | at least 465, at most 535 | 491.99 | kHz | ss_rc_low | 491.99 | 491.99 | met on the schematic |
| Ring-down centre frequency before trim, codes 8/8, typical (transistors) | at least 485, at most 515 | 491.84 | kHz | ff_rc_high | 491.84 | 491.84 | met on the schematic |
| Ring-down centre frequency before trim, codes 8/8, inside the trim's reach (transistors) | at least 465, at most 535 | 491.84 | kHz | ff_rc_high | 491.84 | 491.84 | met on the schematic |
