# Core drawn as one cell

The core is one cell, `core`, which `layout/core.tcl` draws from the GDS of its five blocks and the
routes between them. `make layout` draws it after the blocks into `build/gds/core.gds`. The script
reads every block pin it uses from the block's labels, so a redrawn block moves its routes with it.
Its schematic is `circuits/core.spice`, which includes the five blocks' files, and `signoff/core.toml`
judges it.

## Floorplan

The capacitor array sits at the origin. Its SP and SN buses are mirror images about its horizontal
axis, and every other block is placed on that axis.

| block | place | orientation |
|---|---|---|
| cap_array | origin | upright |
| first_stage | 4 um west of the array | turned (x, y to -y, -x), inputs facing east, SP above SN |
| chopper_out | 2.8 um above the stage, its CP stub over the stage's CP pin | upright |
| chopper_in | 6 um west of the stage | upright |
| chopper_fb | 6 um east of the array | upright |

## Summing nodes

SP and SN leave the west ends of their metal5 buses, run down the west ring column of the array to the
height of the stage's inputs, and drop through metal4 and metal3 onto the stage's input pins. The
column's dummies have VSS top plates and bridges on metal4, so S is shielded from the A wires where
it crosses them. The two routes are mirror images and meet no other net. From the bus ends they go
on to the SP pin at the north edge and the SN pin at the south edge, for the pseudo-resistors.

No clock crosses S. Keep it that way when you move a route: at 99 uV of offset per fF of unmatched
clock coupling, a few um of clock line beside one S line uses up the core's 3 uV share.

## Other routes

Outside the blocks, horizontal routes are on metal3 and vertical ones on metal4, so crossings are
between layers. Over the first stage, which uses metal1 to metal3, only metal4 is used.

- The choppers' jumpers (AP/AN, YP/YN, CP/CN) are reached through metal3 stubs that `jumper_access` in
  `layout/chopper.tcl` brings out between the tracks, and their rails run 2.2 um past the tap rings
  for the supply vias.
- AP and AN run to the array's west pins at the height of its A wires. YP and YN come east from the
  array to the feedback chopper and go on to edge pins.
- The stage's metal2 pins are extended past its edge and stacked to metal4 there. Its metal3 buses are
  reached by a via3 at their labels.
- PHO1B and PHO2B turn west and rise past the stage's west end. A VDD line on metal2 and metal4
  separates them from CMC (see the note on CMC beside the load chopper's clocks).
- The input chopper's clock lines run west on metal2 to the west edge, and the feedback chopper's
  east to the east edge, so that no clock runs beside the risers of A or Y (see the note on the
  input chopper's clocks beside the A risers).

## Pins

The pins at the north and south edges are metal4 line ends, except SP and SN, which end on metal5.
The chopper clocks end on metal2 at the west and east edges. VDD and VSS come out in several pieces,
which `signoff/core.toml` declares as joined.

| edge | pins |
|---|---|
| north, west to east | VDD, IN_N, PHO2B, PHO1B, VDD, CMC, BPC, OP, BNC, VSS, PHO1, PHO2, VSS, BP, VDD, SP, VDD, YP, OUT_N |
| south, west to east | IN_P, VSS, ON, NS, SN, VSS, OUT_P, YN, VSS |
| west, south to north | PH2, PH1, PH1B, PH2B |
| east, south to north | PHF1, PHF2, PHF2B, PHF1B |

## Results

From `make layout` and `signoff run signoff/core.toml -j 2` (SIGNOFF PASS, DRC in KLayout and Magic
clean, LVS matched), with the extracted coupling read from `build/extracted/core.spice` after
`signoff extract signoff/core.toml`.

| item | value |
|---|---|
| size | 406.73 x 120.62 um |
| clock charge left on S, referred to the input (tt, slow_cold, fast_hot) | 0.0002, 0.016, 0.047 uV |
| the same with the planted fault (SP beside PHO2B) | 108.6 to 132.5 uV |
| coupling of any clock onto SP or SN | none extracted |
| S to Y (SP-YP, SN-YN), all from the array's feedback units | 4.885 fF each |
| S to OUT | none extracted |
| S to A added by the routes (SP-AP, SN-AN, SN-AP) | 0.08, 0.04, 0.04 fF |

The clock-charge row holds S at VCM_REF through 1 TOhm, drives A through the electrode model, holds
OUT_P, OUT_N, OP and ON at mid-supply, and takes the clocks from the clock-buffer schematic at DT = 3.
It reads the step of v(SP) - v(SN) across each change of phase, from before the break to after the
make, demodulates it by the phase, and refers the charge to the input as dq / (2 Cin) with Cin = 10 pF.
