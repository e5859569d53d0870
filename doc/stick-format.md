# The stick format

A stick file (`cells/NAME/NAME.stk`) is the symbolic layout of one cell: which device stands where,
which contacts and wires join them, and where the pins are. The compactor (`python -m sarco compact`)
lands it on a row template; nothing in it is in um. One statement a line; `#` starts a comment.
Devices and nets are named as the cell's netlist names them (the CDL written from
`cells/NAME/netlist.py`); a name the netlist lacks is an error that names file:line.

## Columns

Both diffusion rows share one set of columns, numbered from 0 at the left. A token's place in its
row is its column. A column holds, in each row, one of:

| token | meaning |
|---|---|
| `NET` | a contacted source/drain on NET (licons, an li1 strap) |
| `~NET` | a source/drain on NET with no contact, between two gates of one diffusion run |
| `DEV` | the gate of device DEV; the tokens left and right of it are its source and drain |
| `.` | no diffusion in this row: a diffusion break |

A device in both rows in one column shares one poly line, so both must have the same gate net; their
lengths may differ (the line is drawn at each device's length over its diffusion, and the spacing
rules take the longer). A diffusion run (a stretch of tokens without `.`) must begin and end in a contacted
source/drain. Contacts on VGND in row n and on VPWR in row p are strapped to their rail by li1.

## Statements

| statement | meaning |
|---|---|
| `cell NAME` | the cell's name without the library prefix (`inv_1`) |
| `row p TOKENS...` | the P diffusion row (pfets), in the template's P band |
| `row n TOKENS...` | the N diffusion row (nfets), in the N band |
| `contact NET poly col C [row R]` | a poly contact on the gate of column C, on the template's poly contact row R (default 0) |
| `wire NET LAYER col C FROM TO [centred]` | a vertical wire in column C; FROM and TO are `n`, `p` (the contact of NET in that row), `pc` (the poly contact of NET), `vgnd`, `vpwr` (the rails), `h` (the horizontal wire of NET that crosses column C), `tK` (track K) or a track name; `centred` extends it to be symmetric about the row's middle (a poly wire on a gate column lengthens that gate's line, and `centred` counts the gate's own reach) |
| `wire NET LAYER cols C1 C2 [track K]` | a horizontal wire from column C1 to C2; K is a track number, a track name (`ta`) or a name with a step (`ta+1`); without a track the y stage chooses one |
| `via NET mcon col C track K` | an mcon from li1 to met1 with its pads; K as for wires |
| `balance NAME1 NAME2` | the two named tracks lie symmetric about the row's middle |
| `pin NET LAYER col C` | the pin of port NET: a pad on the template's pin grid touching NET's li1 at column C |
| `tapcell` | the cell is the template's tap: the geometry comes from the template's `tapcell` table |
| `mirror NET1 NET2 axis A` | the cell is matched about column A (or a half column, `4.5`) |
| `crossover C1..C2` | the columns where the mirrored nets cross the axis |

LAYER is `li1`, `met1` or `poly`. Tracks are the met1 y tracks of the template (0.17 + 0.34 K um
from the cell's bottom edge), so a pin or wire on a track lies on the router's grid. A track name
stands for one track wherever it is named; the y stage chooses it (CP-SAT: no two nets on one track
where their columns overlap, vias two tracks from another net's wire where their pads need it, met1
kept off a pin's access point where it can, least vertical wire), so that one stick lands on
templates with different track counts. A name that reads as a track number (`t1`) is refused.

## Folding

Device sizes are the netlist's and the same in every template. Where a device is wider than the
template's band, its gate column is split into the fewest fingers that fit; every device on that
column folds alike. No finger may be narrower than its model's `w_min` (rules/sky130.toml); a device
that cannot fold legally is an error. With an even finger count the device's two outer columns carry
the same net, so where the right-hand source/drain is shared with the next device the compactor takes
one finger more; vertical wires at a folded device's side column are drawn at each inner
source/drain of that net too, and one poly contact and a poly bar serve all the fingers.

## Mirror and crossover

`mirror` binds columns whose positions mirror about the axis and whose tokens are of the same kinds:
x(c) + x(c') = 2 x(axis). Wires, poly contacts, vias and pins pair by position too (a horizontal wire
pairs with one at the mirrored columns on the same track), never by net name. An element whose
mirrored position holds no partner is placed as written and listed as a warning, so a moved wire
shows in the symmetry test and does not stop the build. Elements inside the crossover window are not
paired: there the two nets cross the axis in a structure of their own. A `mirror` that names a net
the netlist lacks, or a crossover window outside the cell's columns, is an error.

## Example

    # inv_1: one pfet over one nfet on a shared gate; the drains joined by an li1 column.
    cell inv_1
    row p  VPWR mp Y
    row n  VGND mn Y
    contact A poly col 1
    wire Y li1 col 2 n p
    pin A li1 col 1
    pin Y li1 col 2
