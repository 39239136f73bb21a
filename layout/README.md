# int_bp layout

The first integrator is drawn by one Magic Tcl script, `int_bp.tcl`, from the kit's own device
generators at explicit coordinates. `make layout` runs it in batch Magic and writes
build/layout/int_bp.gds with its cells. The schematic it is checked against is spice/int_bp.spice,
which holds no estimated wire loads or bottom-plate capacitors, since the extraction gives them.
`make layout-png` draws doc/int_bp_layout.png. Nothing under build/ is committed.

## Floorplan

The capacitor array takes the right of the cell. Its two halves face a band of buses in the
middle, and every half column of five 10 x 10 um units holds one capacitor of one side, strapped on
metal 4 down its own column into the band. Column pairs j and 21 - j form cross quads, so each
capacitor of the p side sits in the upper half of one column and the lower half of the mirror
column, and the n side takes the other two places. C25 and Cin then share one centroid with their
other side exactly. C13 and Cf1 give up one outer unit each (19 of 20 sites) and sit within 5.4 um
of it, and Cd's three units split 2 to 1 between the halves and sit 24 um low. Next to the band, a
row of 2.62 um units holds Cd's two small units and the q bank, paired the same way. A ring of
dummy units closes the array. Dummies have both plates on vss, so LVS drops them.

The band holds each net twice, once for the straps of each half, and the two copies meet at its
right end. vss shields keep the buses of X-side plate nets (c25x, x, br and the bank's pl) from
running beside another capacitor's driven plate. Bottom plates (c1, metal 3) face the driven side.

Left of the array, two rows of devices sit on each side of the band: the p side above, the n side
below, as mirror images. Row 1 holds the OTA's input pair, the switches and the bank's switches and
inverters, and reaches the band directly. Each half's row holds one of the two tgates that short Cin's
input plates to each other in p2. The pair is a cross quad with a dummy at each end, in its own
well on the tail, and each side's row holds half of both transistors. On the p side, row 1 ends with the
30 um resistor from vbn to the sinks' gate (vbq), laid along the row. Row 2 holds the OTA's output
branch and the CMFB. The fold sinks form a cross quad like the pair, and so do their degeneration
resistors, each drawn as two halves of W 10.5 um in parallel, so foldp, foldn, sp and sn run on both
sides. Each side's two 22 um output MIMs sit between its cascodes, at the output node. Clocks,
references and supplies run on metal-3 lines beside the rows and enter from the left, where every port
is labelled, and metal-4 joiners at the far left tie each net's lines together. The order of the lines
beside each row and of the joiners is written out by hand in the script's header, and nothing is
sorted. A vss line or joiner runs between the clocks and every output, reference and bias line, cmfb sits
between the joiners of bpp and bpn, and the lines beside the two halves are mirror images, each half's
own output next to vcmi. The band carries no clock. The fold nodes' lines run on either side of the
tail's, so both see the same coupling. The OTA's inner nets (tail, foldp, foldn, topp, topn, sp, sn, vbq) are labelled
with their schematic names too, since benches probe them on the extracted netlist (xota_tail there).

## Sizes

The OTA's sizes are in the script's header, as total W and L from xschem/ota_fc.sch with the number of
fingers drawn, so a change there is one edit. Every finger is one transistor in Magic's extraction, and
`make merged` joins them again into one device a transistor for simulation. The pair and the sinks take
fingers as wide as the rows allow: row 1 is 26.5 um high for the pair's 24.5 um fingers, row 2 is 25 um
for the output MIMs and takes the sinks' 21 um fingers. The tail and the top sources keep the schematic's
8 um fingers, because their current sets the output common mode through the CMFB. Drawn with 17 and
20.8 um fingers, they made int_bp's OTA need cmfb 27 mV lower than the schematic's at ff, 1.62 V, 85 C,
and its output common mode sat that much further under vcmo. The script stops with an error when a
device does not fit its row.

Fingers above 7 um share the models' top bin. The tgate nfets (one 20 um finger drawn, 5 um fingers in
the schematic) and the NMOS cascodes (13 um drawn, 6.5 um in the schematic) therefore use another bin in
the extracted core than in the schematic.

The kit's generator draws res_high_po only at its fixed widths (0.35 to 5.73 um) unless wmin and wmax
are given along with w. The script does that, and Magic extracts the result as the generic
res_high_po of the schematic.

## Checks and figures

The figures below come from this script's layout, checked by signoff's drc, lvs and pex on a
configuration that lists int_bp with its schematic and the GDS, and the leaves with their netlists
from `make netlist` (now signoff/int_bp.toml).

| check | result |
|---|---|
| DRC, the kit's KLayout deck (feol, beol, offgrid) and Magic's full rules | no errors |
| LVS, Magic and netgen | match |
| LVS with tests/faults/int_bp_bank_unit_side.patch applied | fails, one bank unit short |
| area, bounding box (signoff's int_bp.area_um2) | 146,700 um2 |
| extracted netlist | 344 transistors (4 of them the pair's dummies), 318 MIMs with the dummies, 5 resistors |

The schematic of int_bp has 99 transistors. Magic's extraction (capacitance only) gives these wiring
capacitances on the p side. The n side is within 6% of each. The part to the net's own capacitor is
mostly Magic's fringe between the plates of each MIM unit, 10 to 13.3 fF a unit (4.8 to 6.4%), and it
moves Cf1 over C25 by -0.5%.

| net | wiring | to its own capacitor's other plate | to vss |
|---|---|---|---|
| xp | 401 fF | 252 fF (C13) | 20 fF |
| c25xp | 691 fF | 555 fF (C25) | 32 fF |
| brp | 477 fF | 262 fF (Cf1, Cin, Cd) | 158 fF |
| bpp | 379 fF | | 143 fF |
| lpn (input of Cf1) | 36 fF | | 3 fF |
| xota_foldp | 255 fF | | 21 fF |

The couplings that the line order governs read, in the same extraction: p1 to cmfb 1.2 fF (21.5 fF while
the joiners stood in alphabetical order), bpp and bpn to cmfb 55.5 and 55.7 fF, and bpp and bpn to vcmi
16.8 and 17.1 fF.

Every whole-biquad bench simulates this extraction with its fingers merged; the README's results give
the figures of the CI run.
