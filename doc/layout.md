# Layout of the negative level sensor

The layout is rebuilt from the sizing input on every run. `allpin devices` checks the sizes with the same loader as the schematic and writes them, with the list of pad-facing devices, to `build/devices/sizes.tcl`. `layout/devices.tcl` sources that file and calls the kit's Magic generators for every device of the sizing (build/sizing/sizing.json, written by `allpin size`) and writes one GDS per device to `build/devices/`. `layout/place.py` (klayout.db) reads the sizes and the connectivity through the `allpin` package, then places those cells, draws the wells, rings, routing and labels, and writes `build/gds/negative_sensor_core.gds` and `build/gds/negative_sensor.gds`. The placement works from each device's bounding box and terminal shapes as generated, so a new size needs no edit of either script.

```
make layout
```

A second `make layout` does nothing. Magic reruns only when the sizing input, the sizes loader, `allpin/topology.py` or the device script changes.

## Fingers

A MOS device may have an `nf` key in the sizing input, and its `w` is then the total width. The kit's generator takes the width of one finger, so `devices.tcl` passes w/nf, which must be a multiple of 0.01 um to keep the diffusion edges on the grid. The script stops with a message otherwise. The generator draws the fingers side by side with alternating diffusion strips and one gate contact above each finger, and leaves them unconnected. The placement joins them on the met3 tracks (see below). The extracted fingers are parallel devices, which netgen merges before it compares them with the schematic's single device of width w.

`allpin size` picks the fewest fingers that keep each finger at or below the table's width (4 um for the g5v0d10v5 devices, 3 um for nfet_01v8), each in 0.5 um steps. With the tool's sizing:

| Device | W (um) | L (um) | nf | Finger width (um) |
|---|---|---|---|---|
| M1 | 56 | 1 | 14 | 4 |
| MB2 | 20 | 0.5 | 5 | 4 |
| M2A, M2B | 16 | 0.5 | 4 | 4 |
| M5 | 10.88 | 1 | 4 | 2.72 |
| ML0 | 1.04 | 1 | 1 | 1.04 |
| ML1 | 2.08 | 1 | 2 | 1.04 |
| ML2 | 4.16 | 1 | 4 | 1.04 |

Every other MOS device has one finger. M1 and MB2 are folded to the same 4 um height so that the island is short and both rings line up.

A device with L below 0.26 um must keep one finger. For shorter gates the generator alternates the gate contacts between the top and the bottom of the fingers, and the placement does not route contacts below a device. `place.py` stops with a message if it finds one.

## Devices and rings

Every device that is not pad-facing keeps the generator's guard ring, which is its body tap. The body net reaches that ring through one contact stack at the ring's lower left corner. M1, MB1, MB2, DA and DB are drawn without it and get the rings below.

| Ring | Around | Type | Net | Cell |
|---|---|---|---|---|
| Body ring in the isolated P-well | M1, MB1, MB2, one each | P+ tap | PW | guard_M1, guard_MB1, guard_MB2 |
| Deep N-well tap ring | the island | N+ tap in the nwell ring | VDDIO | negative_sensor_core |
| Anode ring (generator) | DB | P+ tap | VSS | DB |
| Outer ring | DB | P+ tap | VSS | guard_DB |
| Cathode ring (generator) | DA, in its nwell | N+ tap | VDDIO | DA |
| Outer ring | DA, outside its nwell | P+ tap | VSS | guard_DA |

Each drawn ring is a closed tap loop 0.29 um wide, with licon contacts on all four sides and li along the loop.

The island is a deep N-well whose nwell ring reaches 1.1 um inside and 0.6 um outside the deep N-well edge, with the N+ ring in the middle of the nwell. The whole island is covered by hvi. The P+ rings sit 0.8 um inside the nwell ring. Only VSS taps the substrate, through the NMOS guard rings and the diode rings.

## Core floorplan

The core has three rows, from the bottom:

- the PMOS row (M2A, M2B, D1, M7, M3, M6), with 2.05 um between nwells because HV nwells need 2.0 um. M2B's nwell is at K and D1's at X, the others at VDDIO.
- the thin-oxide NMOS row (M4, M5, trim legs ML0 to ML2 and switches MS0 to MS2)
- the deep N-well island with M1, MB1 and MB2 side by side.

The NMOS row lies between the PMOS nwells and the deep N-well, so the 4.5 um spacing between deep N-well and nwell costs no extra height with the present sizes (the gap is 21.5 um). The script adds space if a larger PMOS row ever needs it.

The island is sized from its devices. Each of M1, MB1 and MB2 sits 0.4 um inside its own P+ ring, the rings are 0.7 um apart and centred on the tallest one, and the nwell ring follows 0.8 um outside them. With the present sizes the island's nwell ring is 30.16 um by 11.03 um, and M6 in the PMOS row sets the width of the core.

Each row has a routing channel below it for sources, drains and body rings, and one above it for gates. Every diffusion strip and every gate contact drops straight into its channel on its own met2 line and lands on its net's met3 track, so the fingers of a device are joined on the track. Tracks share a line where their spans do not overlap. A net that uses more than one channel, and each of PAD, VSS and VDDIO, has a met4 column at the right edge of the core that connects its tracks. The columns are 0.4 um wide at a 0.8 um pitch.

With the first-pass sizes and the finger counts above, the core was 37.49 um by 47.12 um, or 1767 um2, against the 3000 um2 limit. Drawn with one finger each, the same devices gave 39.49 um by 91.12 um (3599 um2), mostly because M1 stood 40 um tall in the island. The stacked load (stacked-load.md) puts two devices of 4 fingers of 4/0.5 um in place of M2, which lengthens the PMOS row, and the core was 47.66 um by 48.73 um (2322 um2). With the tool's sizing and the trim study's legs (M1 of 14 fingers) it is 2308.9 um2 (signoff run, figure negative_sensor_core.area_um2).

D1's source (node C) reaches a short met2 bar below D1. One met2 wire with its via2 leaves that bar for the C track. That wire is the cell `d1_c_link`, so it is the only path from D1 to C. D1's well is at X and goes to the X track on its own. `tests/faults/open_d1.py` deletes that cell from both built GDS files for the open_d1 fault.

## Top cell

DB and DA sit side by side. Three met3 straps run above them (PAD, VSS, then VDDIO from the bottom), and the core sits above the straps. Each diode's plate (DB's cathode, DA's anode) reaches the PAD strap through a via array and a 6 um met4 drop. The diode rings reach their straps through contact stacks and 0.6 um met4 drops. The core's PAD, VSS and VDDIO columns continue down to their straps on met4.

The port labels of PAD, VSS and VDDIO are at the left end of their straps. The other ports, and the probed nets C, X, PW and Y, are labelled again in the top cell on the core's met3 tracks, so they keep their names after extraction.

## Where M1's source and gate connect

M1's source (PAD) goes down on met2 to the PAD track below the island and along met3 to the core's PAD column. That column meets the PAD strap at x = 42.47 um. DB's cathode drop meets the same strap between x = 21.0 um and 27.0 um.

M1's gate (VSS) goes up to the VSS track above the island and reaches the VSS strap through the core's VSS column at x = 44.07 um. DB's anode drops meet the VSS strap between x = -0.2 um and 6.4 um.

The PAD and VSS ports are at x = 0 on their straps. The event current therefore flows in the strap only between the port and DB's drops. Both of M1's taps lie beyond DB's drops, on strap sections that carry only the sensor's own current, so M1 sees DB's terminal voltages plus the drops in DB's own contacts and via stacks. Where the pad metal lands must keep this order, with M1's taps beyond the diode. The diode drops are sized for connectivity and sensing, not for 5 A. The pad's own metal must land on the diode plates and rings.

## Status

Sign-off of DRC and LVS from `make signoff` (`signoff run signoff/negative_sensor.toml`) with the tool's sizing:

| Cell | DRC (kit KLayout deck and Magic full rules) | LVS (Magic and netgen) | Area |
|---|---|---|---|
| negative_sensor_core | 0 violations | 17 devices and 8 ports match | 2309 um2 |
| negative_sensor | 0 violations | 19 devices and 8 ports match | 10450 um2 |

The device counts take the parallel fingers of a device as one. The spec row core_area passed at 2308.9 um2 in the same run, with the tool's sizing and the trim study's legs. With the first pass's single M2 the same run gave 16 and 18 devices and a core of 1767 um2.

With `tests/faults/open_d1.py` applied, LVS fails on both cells: node C splits into C and a net that holds only D1's source. The faults check of the same run caught it.
