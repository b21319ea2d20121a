# Layout of the negative level sensor

The layout is rebuilt from the sizing input on every run. `allpin devices` checks the sizes with the same loader as the schematic and writes them, with the list of pad-facing devices, to `build/devices/sizes.tcl`. `layout/devices.tcl` sources that file and calls the kit's Magic generators for every device of the sizing (build/sizing/sizing.json, written by `allpin size`) and writes one GDS per device to `build/devices/`. `layout/place.py` (klayout.db) reads the sizes and the connectivity through the `allpin` package, then places those cells, draws the wells, rings, routing and labels, and writes `build/gds/negative_sensor_core.gds` and `build/gds/negative_sensor.gds`. The placement works from each device's bounding box and terminal shapes as generated, so a new size needs no edit of either script.

```
make layout
```

A second `make layout` does nothing. Magic reruns only when the sizing input, the sizes loader, `allpin/topology.py` or the device script changes. The same target runs `layout/diode_metal.py`, which counts the contacts and vias of each pad diode and measures its straps (see below).

## Fingers

A MOS device may have an `nf` key in the sizing input, and its `w` is then the total width. The kit's generator takes the width of one finger, so `devices.tcl` passes w/nf, which must be a multiple of 0.01 um to keep the diffusion edges on the grid. The script stops with a message otherwise. The generator draws the fingers side by side with alternating diffusion strips and one gate contact above each finger, and leaves them unconnected. The placement joins them on the met3 tracks (see below). The extracted fingers are parallel devices, which netgen merges before it compares them with the schematic's single device of width w.

`allpin size` picks the fewest fingers that keep each finger at or below the table's width (4 um for the g5v0d10v5 devices, 3 um for nfet_01v8), each in 0.5 um steps. With the tool's sizing:

| Device | W (um) | L (um) | nf | Finger width (um) |
|---|---|---|---|---|
| M1 | 60 | 1 | 15 | 4 |
| MB2 | 20 | 0.5 | 5 | 4 |
| M2A, M2B | 16 | 0.5 | 4 | 4 |
| M5 | 11.2 | 1 | 4 | 2.8 |
| ML0 | 1.29 | 1 | 1 | 1.29 |
| ML1 | 2.58 | 1 | 2 | 1.29 |
| ML2 | 5.16 | 1 | 4 | 1.29 |

Every other MOS device has one finger. M1 and MB2 are folded to the same 4 um height so that the island is short and both rings line up.

A device with L below 0.26 um must keep one finger. For shorter gates the generator alternates the gate contacts between the top and the bottom of the fingers, and the placement does not route contacts below a device. `place.py` stops with a message if it finds one.

## Devices and rings

Every MOS device that is not pad-facing keeps the generator's guard ring, which is its body tap. The body net reaches that ring through one contact stack at the ring's lower left corner. M1, MB1, MB2, MR, MRN, MRC, DA and DB are drawn without it and get the rings below. The drain resistor RD has no ring of its own, because its body is the substrate at VSS (see "Drain resistor").

The pad diodes have their own taps as well. The generator puts a tap stripe on both sides of every junction stripe and joins the stripes at both ends, so each array is enclosed by a tap loop of its own. For DB that loop is P+ at VSS, the same type and net as its outer ring, and guard_DB is kept anyway as the drawn outer ring of a pad-facing device (see "Guard-ring check"). For DA the loop is N+ in the nwell, and only guard_DA collects in the substrate outside it.

| Ring | Around | Type | Net | Cell |
|---|---|---|---|---|
| Body ring in the isolated P-well | M1, MB1, MB2, MR, MRN, MRC, one each | P+ tap | PW | guard_M1, guard_MB1, guard_MB2, guard_MR, guard_MRN, guard_MRC |
| Deep N-well tap ring | the island | N+ tap in the nwell ring | VDDIO | negative_sensor_core |
| Tap stripes and end lines (generator) | every junction stripe of DB | P+ tap | VSS | DB |
| Outer ring | DB | P+ tap | VSS | guard_DB |
| Tap stripes and end lines (generator) | every junction stripe of DA, in its nwell | N+ tap | VDDIO | DA |
| Outer ring | DA, outside its nwell | P+ tap | VSS | guard_DA |

Each drawn ring is a closed tap loop 0.29 um wide, with licon contacts on all four sides and li along the loop. The outer rings of the diodes lie 0.6 um outside the generator's outline.

The island is a deep N-well whose nwell ring reaches 1.1 um inside and 0.6 um outside the deep N-well edge, with the N+ ring in the middle of the nwell. The whole island is covered by hvi. The P+ rings sit 0.8 um inside the nwell ring. Only VSS taps the substrate, through the NMOS guard rings and the diode rings.

## Core floorplan

The core has three rows, from the bottom:

- the PMOS row (M2A, M2B, D1, M7, M3, M6, MRP, and the drain resistor RD at its right end, 2.05 um from MRP's nwell). HV nwells on different nets are 2.05 um apart because the rule is 2.0 um. M2B's nwell is at K and D1's at X, the others at VDDIO. Neighbours whose nwells are both at VDDIO (M7, M3, M6 and MRP) abut, so their wells merge and the generators' N+ rings stay 0.66 um apart.
- the thin-oxide NMOS row (M4, M5, trim legs ML0 to ML2 and switches MS0 to MS2). M4, M5 and the legs are fingers of one width and length, as the trim study draws them (trim-study.md), so that each code's mirror ratio is a ratio of finger counts at every corner. This row is the widest of the core.
- the deep N-well island with M1, MB1, MB2, MR, MRN and MRC side by side.

The NMOS row lies between the PMOS nwells and the deep N-well, so the 4.5 um spacing between deep N-well and nwell costs no extra height with the present sizes (the gap is 18.87 um in the build of the equal mirror fingers). The script adds space if a larger PMOS row ever needs it.

The island is sized from its devices. Each device sits 0.4 um inside its own P+ ring, the rings are 0.7 um apart and centred on the tallest one, and the nwell ring follows 0.8 um outside them. With the provisional sizing the island's nwell ring was 50.70 um by 11.03 um and set the width of the core.

Each row has a routing channel below it for sources, drains, body rings and the resistor's ends, and one above it for gates. Every diffusion strip and every gate contact drops straight into its channel on its own met2 line and lands on its net's met3 track, so the fingers of a device are joined on the track. Tracks share a line where their spans do not overlap. A net that uses more than one channel has a met4 column that connects its tracks. Nothing else in the core uses met4, so these columns run over the rows, each placed where its tracks need the least extension and 0.8 um from the others. PAD, VSS and VDDIO have their columns at the right edge of the core, because they continue down into the top cell. The columns are 0.4 um wide.

### Drain resistor

RD is drawn as `nf` segments of the kit's sky130_fd_pr__res_high_po_0p35, each one call of `sky130::sky130_fd_pr__res_high_po_0p35_draw` with `nx` = 1, no guard ring and its own end contacts (licon, li, mcon and met1 over each 2 um end). The generator draws one segment, RD.gds, and `place.py` places it `nf` times, turned to lie along x and stacked at 0.83 um, the generator's own pitch for `nx` > 1 (poly 0.48 um apart). The rpm layers of neighbouring segments overlap, and one psdm box covers the stack, because separate psdm boxes would be 0.26 um apart against a rule of 0.38 um.

Each segment's far end is joined to the next one's on met1, on alternate sides, so Magic extracts `nf` resistors in series that LVS matches one to one with RD0 to RD{nf-1} of the schematic. X lands on the outer end of the lowest segment and D on the far end of the highest, both on via1 into the channel below the PMOS row. With an even count both ends are on the left, and D then drops at the inner end of its strip to keep clear of X's wire. The segments lie over the substrate outside any well, so Magic gives every segment its body at VSS through the substrate taps of the NMOS guard rings.

The stack is the segment length plus 4.56 um long and (nf - 1) x 0.83 + 1.27 um tall. With 4 segments of 9.43 um it is 13.99 um by 3.76 um and fits below the height of M6 in the PMOS row.

With the first-pass sizes and the finger counts above, the core was 37.49 um by 47.12 um, or 1767 um2, against the 3000 um2 limit. Drawn with one finger each, the same devices gave 39.49 um by 91.12 um (3599 um2), mostly because M1 stood 40 um tall in the island. The stacked load (stacked-load.md) puts two devices of 4 fingers of 4/0.5 um in place of M2, which lengthens the PMOS row, and the core was 47.66 um by 48.73 um (2322 um2). With the tool's sizing and the trim study's legs (M1 of 15 fingers) it was 2312.7 um2 (signoff run, figure negative_sensor_core.area_um2). M1's fifteenth finger came with the fingered diode B, whose larger perimeter lowers its drop in the diode sweep, and with 14 fingers the core was 2308.9 um2.

The drain resistor and the reset devices widen the island by 20.5 um. With the columns still at the right edge the core was 59.79 um by 53.06 um (3172 um2). Placing the inner columns over the rows and merging the VDDIO wells brought it to 54.19 um by 48.23 um, or 2613.3 um2 (signoff run of drc and lvs, figure negative_sensor_core.area_um2), with the provisional sizing build/provisional/sizing.json (RD 4 segments of 9.43 um, MR 0.42/4, MRP 0.42/2, MRN 3/0.5, MRC 0.42/0.5). The same placement with 6 segments of 12 um and MRN, MRC and MRP 4 um wide (MRP 4/4) gave 55.42 um by 49.47 um (2741 um2) and no Magic DRC error in the core.

D1's source (node C) reaches a short met2 bar below D1. One met2 wire with its via2 leaves that bar for the C track. That wire is the cell `d1_c_link`, so it is the only path from D1 to C. D1's well is at X and goes to the X track on its own. `tests/faults/open_d1.py` deletes that cell from both built GDS files for the open_d1 fault.

## Pad diodes

Each pad diode is one row of junction stripes from the kit's Magic generator (`nx` fingers, `ny` = 1, `doverlap` = 1), so neighbouring stripes share the tap stripe between them. The stripes stand vertically. The finger size and count come from the [diode_b] and [diode_a] sections of sizing.toml, and sizing.json gives them as w, l and nf of one finger. The schematic keeps one diode per net pair with the area and perimeter of all fingers. Magic extracts one diode per stripe, and signoff's LVS merges the parallel diodes and adds their areas before netgen compares them.

| | DB | DA |
|---|---|---|
| Kit device | diode_pw2nd_05v5 | diode_pd2nw_05v5 |
| Fingers | 45 | 45 |
| Junction stripe | 1.0 um by 45.0 um | 1.0 um by 45.0 um |
| Area and perimeter of the diode | 2025 um2, 4140 um | 2025 um2, 4140 um |
| Stripe pitch | 1.85 um | 1.85 um |
| Tap stripes | 46, 0.17 um wide, P+ | 46, 0.17 um wide, N+ in the nwell |
| Array outline | 83.67 um by 46.27 um | 83.78 um by 46.38 um |

### Straps for 5 A

The straps are sized for one 5 A pulse of 30 ns (pad.current_max_a) at the density of pad.metal_ma_per_um2 in sizing.toml, 100 mA/um2. The kit has no ESD rule for metal, so this is our own figure, a tenth of the density at which aluminium interconnect melts in such a pulse. Every cut across the 5 A path must therefore hold 50 um2 of metal. With the thicknesses of the kit's Magic tech file (met1 and met2 0.36 um, met3 and met4 0.845 um, met5 1.26 um) that is a width of 59.2 um on met3 or met4 and 39.7 um on met5. `place.py` prints the narrowest cut of each plate and bus and stops if one is short.

Each diode carries its straps in its own cell, straps_DB and straps_DA:

- met1 and met2 strips run along every stripe, 0.94 um on a junction and 0.26 um (met1) or 0.28 um (met2) on a tap, joined by via1 along their whole length. The generator's mcon columns lie under them.
- The tap plate on met3 (pad.tap_metal) covers the array and its outer ring and takes every tap strip through via2 along its length.
- The PAD cuts pass the tap plate on islands of 0.34 um by 1.98 um, five via2 and five via3 each, in holes that keep 0.5 um of space. There are five islands on each junction stripe, and neighbouring stripes shift them by a third of their pitch, so a horizontal line crosses the holes of at most one stripe in three.
- A solid met4 plate over the array takes the islands' via3 and reaches the PAD plate on met5 (pad.plate_metal) through a via4 array.
- Where the tap plate runs under its bus, a met4 patch with via3 and via4 at a 1.6 um pitch joins it to the bus.

The current in the strips and in the met4 PAD plate flows up and down through the vias only. These plates and buses carry it sideways:

| Strap | Metal | Net | Drawn (um) | Narrowest cut (um) | Cross-section (um2) |
|---|---|---|---|---|---|
| DB tap plate, from the bus to the top of the array | met3 | VSS | 86.05 wide | 65.95, through the holes | 55.7 |
| DA tap plate, from the top of the array to the bus | met3 | VDDIO | 85.56 wide | 65.46, through the holes | 55.3 |
| PAD plate over both diodes | met5 | PAD | 170.73 by 46.38 | 46.38 | 58.4 |
| VSS bus | met5 | VSS | 39.7 by 172.94 | 39.7 | 50.0 |
| VDDIO bus | met5 | VDDIO | 39.7 by 172.94 | 39.7 | 50.0 |

The bus height is the required width on met5 rounded up to 0.1 um. The narrowest cut of a tap plate is set by the holes, 15 of them 1.34 um wide on a line.

The pad diodes are also drawn alone from the sizing input (`layout/pad_diodes.py`, build/pad_diodes/pad_diodes.gds), with the same cells, plate, rings, buses and labels as in the top cell, so that their counts are ready before the trim study. `layout/diode_metal.py` reads that GDS, extracts the nets of li and the metals, and writes build/pad_diodes/metal.json with the count of every contact and via of each diode's own cells on each of its two nets, the licons split by the implant under them (N+ or P+), and the width, length and narrowest cut of each strip, plate and bus in its path. With the present sizing:

| Diode | Net | licon | mcon | via | via2 | via3 | via4 |
|---|---|---|---|---|---|---|---|
| DB | PAD | 17820 on N+ | 11250 | 18900 | 1125 | 1125 | 1508 |
| DB | VSS | 6388 on P+ | 5842 | 6624 | 5290 | 1296 | 1272 |
| DA | PAD | 17820 on P+ | 11250 | 18900 | 1125 | 1125 | 1508 |
| DA | VDDIO | 6388 on N+ | 5842 | 6624 | 5290 | 1272 | 1272 |

The outer rings and the core's connections are not counted. tests/test_pad_diode_gds.py holds the counts of the pad-diode GDS equal to those of the top cell.

## Top cell

From the bottom, the top cell holds the VSS bus, DB and DA side by side under the PAD plate, the VDDIO bus and the core. Both buses run the full width of the cell. DB's tap plate reaches down under the VSS bus and DA's up under the VDDIO bus, so DB's current leaves the cell on VSS and DA's on VDDIO without crossing the other diode. The cell is 172.94 um by 178.21 um.

DB's outer ring reaches its tap plate through contact stacks on all four sides. DA's outer ring lies under DA's VDDIO plate, so it reaches the VSS bus from its lower side, through contact stacks to a met4 bar and a via4 row. The core's PAD, VSS and VDDIO columns continue down on met4 under the VDDIO bus. VDDIO's column lies between the other two, so it jogs on met3 under the VSS column to a met4 landing with two via4 on the bus.

The port labels of PAD, VSS and VDDIO are on met5, at the left end of the PAD plate and of the buses. The other ports, and the probed nets C, X, PW, Y, D and RST, are labelled again in the top cell on the core's met3 tracks, so they keep their names after extraction.

## Guard-ring check

`layout/guard_rings.py` (`make guard-rings`, a CI step after the layout and a prerequisite of `make signoff`) reads the built GDS of both cells and finds every diffusion that lies in the isolated P-well (inside the deep N-well and outside nwell) or that touches the PAD net's metal. It needs, for each such diffusion, a ring of the type below around it. A ring counts when it is one closed tap polygon of the right implant with the diffusion inside its hole, carries licons along its whole length with no stretch of more than 2 um without one, and is joined by metal to its net's label. Rings are found by geometry and connectivity, and cell names appear only in its messages.

| Diffusion | Ring it needs |
|---|---|
| in the isolated P-well (M1, MB1, MB2, MR, MRN, MRC) | P+ ring at PW inside the deep N-well, and the island's N+ ring at VDDIO in the nwell |
| N+ at PAD in the substrate (DB) | P+ ring at VSS outside nwell and deep N-well |
| P+ at PAD in an nwell (DA) | N+ loop at VDDIO in that nwell, and P+ ring at VSS outside it |

A device is the instance that holds the diffusions, and the check also asks how one loop of each ring holds it, as the ring table in "Devices and rings" draws them:

- A P+ ring at PW must hold all of its device in one loop and no other device, so every device in the island has a body ring of its own.
- The island's N+ ring and a P+ ring at VSS must hold all diffusions of the device in one loop, and may hold other devices too. DB's and DA's own tap loops hold one stripe each, so only guard_DB and guard_DA pass as the rings at VSS.
- The N+ loops in a diode's nwell may hold one diffusion each.

On the build of this change it found every ring of the table in "Devices and rings", 7 in negative_sensor_core and 11 in negative_sensor, with `rings_missing = 0`. The check takes about 5 s. tests/test_guard_rings.py builds small cells in the test (a gap of 0.27 um, the smallest tap spacing of the kit's deck, contacts removed on the whole ring or one side, a cut strap, the wrong implant, two devices with one ring missing in each order, two devices in one body ring, a device of two stripes with and without an outer loop, missing and garbled files) and compares the count on the built top cell with the table above.

The no_guard_ring fault (`tests/faults/no_guard_ring.py`) deletes guard_M1 from both built GDS files, and the check then reports the P+ ring at PW around M1 missing in each. With guard_DB or guard_DA deleted from the built top cell, the check reports the P+ ring at VSS around that diode missing.

## Where M1's source and gate connect

M1's source (PAD) goes down on met2 to the PAD track below the island and along met3 to the core's PAD column at x = 52.29 um in the top cell. The column meets DB's met4 PAD plate at the top edge of the array.

M1's gate (VSS) goes up to the VSS track above the island and reaches the core's VSS column at x = 53.89 um. The column ends above DB's outer ring and lands on DB's tap plate through two via3.

In a negative event DB's current enters its tap plate from the VSS bus below the array and leaves it into the tap stripes, so the plate carries none of it above the array, where M1's gate lands. M1 therefore sees DB's junction voltage, the drops in DB's contacts and via stacks, and the plate's drop across the array, and none of the bus. M1's source sees the PAD plate at DB's top edge. The pad's own metal should land on the PAD plate over DB, because any PAD plate between the landing and DB adds its drop to the sensed voltage during a negative event.

## Status

Sign-off of DRC and LVS from `signoff run signoff/negative_sensor.toml` on the build from the tool's sizing (RD 5 segments of 8.21 um, MR 0.42/4, MRP 0.42/2, MRN 4/0.5, MRC 2/0.5, negative-sensor-build.md):

| Cell | DRC (kit KLayout deck and Magic full rules) | LVS (Magic and netgen) | Area |
|---|---|---|---|
| negative_sensor_core | 0 violations | 26 devices and 8 ports match | 2592.2 um2 (54.19 um by 47.84 um) |
| negative_sensor | 0 violations | 28 devices and 8 ports match | 30750 um2 |

The device counts take the parallel fingers of a device as one, also the 45 diodes of each pad diode, and count each of RD's 5 segments. The provisional sizing of the layout work (build/provisional/sizing.json, RD 4 segments of 9.43 um, MRN 3/0.5, MRC 0.42/0.5) gave 25 and 27 devices and a core of 2613 um2. Before the drain resistor and the reset devices, `make signoff` with the tool's sizing gave 17 and 19 devices, a core of 2313 um2 and a top cell of 30870 um2, and the spec row core_area passed at 2312.7 um2. In that run the pad plates and buses raised the extracted wiring capacitance of the top cell from 604 fF to 4038 fF. With the first pass's single M2 the same run gave 16 and 18 devices and a core of 1767 um2.

With `tests/faults/open_d1.py` applied, LVS failed on both cells in that run: node C splits into C and a net that holds only D1's source, and the faults check caught it. On the present build, Magic's extraction of the faulted core again leaves D1's source on a net of its own.
