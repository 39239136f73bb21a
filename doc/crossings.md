# Crossings

Written by `make crossings` from the tables of `signoff sim benches/crossings.toml BENCH --corner C`
(schematic, run on 2026-12-25). Every row is listed, failures too.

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
| OTA differential phase margin under integrator loading, both phases (transistors) | at least 60 | 82.773 | deg | ff_lowv_hot | 82.773 | 82.773 | met on the schematic |
| OTA common-mode loop phase margin, switched-capacitor CMFB frozen in each phase (transistors) | at least 45 | 87.824 | deg | ff_lowv_hot | 87.824 | 87.824 | met on the schematic |
| OTA open-loop DC gain, loaded (transistors) | at least 45 | 50.645 | dB | ff_lowv_hot | 50.645 | 50.645 | met on the schematic |
| OTA gain-bandwidth product at 2 MHz into the int_bp phase-e load (transistors) | at least 60 | 82.239 | MHz | ff_lowv_hot | 82.239 | 82.239 | met on the schematic |
| Headroom across the OTA's tail source at its operating point (transistors) | at least 0.25 | 0.55927 | V | ff_lowv_hot | 0.55927 | 0.55927 | met on the schematic |
| OTA differential phase margin under integrator loading, both phases (transistors) | at least 60 | 82.318 | deg | ss_highv_cold | 82.318 | 82.318 | met on the schematic |
| OTA common-mode loop phase margin, switched-capacitor CMFB frozen in each phase (transistors) | at least 45 | 85.841 | deg | ss_highv_cold | 85.841 | 85.841 | met on the schematic |
| OTA open-loop DC gain, loaded (transistors) | at least 45 | 57.835 | dB | ss_highv_cold | 57.835 | 57.835 | met on the schematic |
| OTA gain-bandwidth product at 2 MHz into the int_bp phase-e load (transistors) | at least 60 | 60.413 | MHz | ss_highv_cold | 60.413 | 60.413 | met on the schematic |
| Headroom across the OTA's tail source at its operating point (transistors) | at least 0.25 | 0.55218 | V | ss_highv_cold | 0.55218 | 0.55218 | met on the schematic |
| OTA differential phase margin under integrator loading, both phases (transistors) | at least 60 | 81.05 | deg | ss_rc_low | 81.05 | 81.05 | met on the schematic |
| OTA common-mode loop phase margin, switched-capacitor CMFB frozen in each phase (transistors) | at least 45 | 87.829 | deg | ss_rc_low | 87.829 | 87.829 | met on the schematic |
| OTA open-loop DC gain, loaded (transistors) | at least 45 | 56.621 | dB | ss_rc_low | 56.621 | 56.621 | met on the schematic |
| OTA gain-bandwidth product at 2 MHz into the int_bp phase-e load (transistors) | at least 60 | 92.08 | MHz | ss_rc_low | 92.08 | 92.08 | met on the schematic |
| Headroom across the OTA's tail source at its operating point (transistors) | at least 0.25 | 0.45319 | V | ss_rc_low | 0.45319 | 0.45319 | met on the schematic |
| OTA differential phase margin under integrator loading, both phases (transistors) | at least 60 | 83.795 | deg | ff_rc_high | 83.795 | 83.795 | met on the schematic |
| OTA common-mode loop phase margin, switched-capacitor CMFB frozen in each phase (transistors) | at least 45 | 85.839 | deg | ff_rc_high | 85.839 | 85.839 | met on the schematic |
| OTA open-loop DC gain, loaded (transistors) | at least 45 | 51.793 | dB | ff_rc_high | 51.793 | 51.793 | met on the schematic |
| OTA gain-bandwidth product at 2 MHz into the int_bp phase-e load (transistors) | at least 60 | 54.593 | MHz | ff_rc_high | 54.593 | 54.593 | missed on the schematic |
| Headroom across the OTA's tail source at its operating point (transistors) | at least 0.25 | 0.66687 | V | ff_rc_high | 0.66687 | 0.66687 | met on the schematic |
| Bias generator start-up: time from the supply ramp's end to 95% of the final bias current (transistors) | at most 5 | 0.29282 | us | ff_lowv_hot | 0.29282 | 0.29282 | met on the schematic |
| Bias generator start-up: time from the supply ramp's end to 95% of the final bias current (transistors) | at most 5 | 0.44241 | us | ss_highv_cold | 0.44241 | 0.44241 | met on the schematic |
| Bias generator start-up: time from the supply ramp's end to 95% of the final bias current (transistors) | at most 5 | 0.45159 | us | ss_rc_low | 0.45159 | 0.45159 | met on the schematic |
| Bias generator start-up: time from the supply ramp's end to 95% of the final bias current (transistors) | at most 5 | 0.4853 | us | ff_rc_high | 0.4853 | 0.4853 | met on the schematic |
| Ring-down centre frequency before trim, codes 8/8, typical (transistors) | at least 485, at most 515 | 492.08 | kHz | ff_lowv_hot | 492.08 | 492.08 | met on the schematic |
| Ring-down centre frequency before trim, codes 8/8, inside the trim's reach (transistors) | at least 465, at most 535 | 492.08 | kHz | ff_lowv_hot | 492.08 | 492.08 | met on the schematic |
| Ring-down centre frequency before trim, codes 8/8, typical (transistors) | at least 485, at most 515 | 494.74 | kHz | ss_highv_cold | 494.74 | 494.74 | met on the schematic |
| Ring-down centre frequency before trim, codes 8/8, inside the trim's reach (transistors) | at least 465, at most 535 | 494.74 | kHz | ss_highv_cold | 494.74 | 494.74 | met on the schematic |
| Ring-down centre frequency before trim, codes 8/8, typical (transistors) | at least 485, at most 515 | 494.08 | kHz | ss_rc_low | 494.08 | 494.08 | met on the schematic |
| Ring-down centre frequency before trim, codes 8/8, inside the trim's reach (transistors) | at least 465, at most 535 | 494.08 | kHz | ss_rc_low | 494.08 | 494.08 | met on the schematic |
| Ring-down centre frequency before trim, codes 8/8, typical (transistors) | at least 485, at most 515 | 493.01 | kHz | ff_rc_high | 493.01 | 493.01 | met on the schematic |
| Ring-down centre frequency before trim, codes 8/8, inside the trim's reach (transistors) | at least 465, at most 535 | 493.01 | kHz | ff_rc_high | 493.01 | 493.01 | met on the schematic |
