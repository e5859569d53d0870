# Stick format

A stick file (`cells/NAME/NAME.stk`) is the symbolic layout of one cell. It states which device
stands in which column, which contacts and wires join them, and where the pins are. The compactor
(`python -m sarco compact`) lands the stick on a row template, so the file holds no dimension in
um and one stick serves every template.

The file holds one statement a line, and `#` starts a comment that runs to the end of the line.
Devices and nets are named as the cell's netlist names them, that is, as in the CDL written from
`cells/NAME/netlist.py`. A name that the netlist lacks is an error that names the file and line.

## 1. Columns

The two diffusion rows share one set of columns, numbered from 0 at the left. A token's place in
its row is its column, and a row shorter than the other is filled with breaks on the right. Each
column holds one of the following tokens in each row.

| Token | Meaning |
|---|---|
| `NET` | A contacted source/drain on NET, with licons and an li1 strap |
| `~NET` | A source/drain on NET without a contact, inside a diffusion run (between two gates) |
| `DEV` | The gate of device DEV, whose source and drain are the tokens on either side |
| `.` | No diffusion in this row (a diffusion break) |

A diffusion run is a stretch of tokens without a break. It must begin and end in a contacted
source/drain. A run may not mix lvt devices with others, because lvtn and hvtp are drawn per run.

Devices in both rows of one column share one poly line, so they must have the same gate net,
unless a `split` statement cuts the column (section 9). Their lengths may differ. The line is then
drawn at each device's own length over its diffusion, and the spacing rules take the longer length.

Contacts on VGND in row n and on VPWR in row p are strapped to their rail in li1. A rail strap in
the column next to a poly contact ends li.3 short of the contact's li1 pad, so that the gate can
stand licon.11 from the rail contact. Its licons are placed again in the shorter span, and a strap
that would keep no licon is left at its full length.

## 2. Statements

The statements are listed below, those that every cell uses first.

| Statement | Meaning |
|---|---|
| `cell NAME` | The cell's name without the library prefix (`inv_1`) |
| `row p TOKENS...` | The P diffusion row, which holds the pfets in the template's P band |
| `row n TOKENS...` | The N diffusion row, which holds the nfets in the template's N band |
| `contact NET poly col C [row R \| auto]` | A poly contact on the gate of column C, on the template's poly contact row R (0 when omitted), or with `auto` at a height that the y stage chooses (section 8). Off the gates it stands on a horizontal poly wire of NET (section 10) |
| `split col C` | The poly of column C is cut between its rows, so that its two devices can have different gate nets (section 9) |
| `wire NET LAYER col C FROM TO [centred]` | A vertical wire in column C between the ends FROM and TO (section 4) |
| `wire NET LAYER cols C1 C2 [track K]` | A horizontal wire from column C1 to a higher column C2, on track K or on a track that the compactor chooses (section 5) |
| `wire NET poly cols C1 C2 [row R]` | A horizontal poly wire from column C1 to C2, at the height of NET's first poly contact along it, or on poly contact row R (section 10) |
| `via NET mcon col C track K` | An mcon from li1 to met1 with its pads, in column C on track K |
| `pin NET LAYER col C` | The pin of port NET, a pad on the template's pin grid that touches NET's li1 at column C |
| `balance NAME1 NAME2` | The two named tracks lie symmetric about the row's middle |
| `mirror NET1 NET2 axis A` | The cell is matched about column A, or about a half column such as `4.5` (section 7) |
| `crossover C1..C2` | The columns where the mirrored nets cross the axis (section 7) |
| `tapcell` | The cell is the template's tap, drawn from the template's `tapcell` table |
| `fill N` | The cell is a fill cell N sites wide, with the template's rails, nwell, implants and hvtp and no device |

LAYER is `li1`, `met1` or `poly`. A pin's pad is drawn on li1 whatever LAYER it names. Every
signal port of the netlist must have a pin, while the supplies (VPWR, VGND, VPB, VNB) need none.
Template A has one poly contact row and template B has two.

A tap cell needs only `cell` and `tapcell`, and no netlist is read for it. A template without a
`tapcell` table has no tap cell of its own, and compacting a tap stick on it is an error. A fill
cell needs only `cell` and `fill N`, and no netlist is read for it either. Its LEF class is
`CORE SPACER`. The template's `fill` key lists its fill cells, and a fill stick of any other name
is an error, so template A keeps the kit's fill cells.

## 3. Example

The inverter places one pfet over one nfet on a shared gate and joins the drains with an li1
column.

    # ==============================================================================
    # inv_1.stk
    # Stick of inv_1, a pfet over an nfet
    # ==============================================================================
    cell inv_1
    row p  VPWR mp Y
    row n  VGND mn Y
    contact A poly col 1
    # Drains joined on li1
    wire Y li1 col 2 n p

    # Pins
    pin A li1 col 1
    pin Y li1 col 2

## 4. Wire ends

The ends of a vertical wire are given by the following words.

| End | Meaning |
|---|---|
| `n`, `p` | The contact of NET in that row at the wire's column |
| `pc` | The poly contact of NET at the wire's column |
| `vgnd`, `vpwr` | The VGND or VPWR rail |
| `h` | The one horizontal wire of NET on the same layer that crosses the wire's column |
| `tK` | Track K (`t3`) |
| `NAME`, `NAME+N`, `NAME-N` | A named track, or a track a step away from it (`ta`, `ta+1`) |

A wire that ends in `centred` is extended to be symmetric about the row's middle, and it must stay
inside the row. A vertical poly wire must stand on a gate column, where it lengthens that gate's
line at the gate's length. With `centred`, the gate's own reach is counted as part of the wire.

## 5. Tracks

Tracks are the met1 y tracks of the template, 0.17 + 0.34 K um from the cell's bottom edge, so a
pin or wire on a track lies on the router's grid. Template A has 8 tracks and template B has 12.
The K of `track K` is a track number (`2`), a track name (`ta`) or a name with a step (`ta+1`).
A track number outside the template is an error. Horizontal poly wires stand at poly contact
heights instead (section 10).

A track name stands for one track wherever it is named, and the compactor's y stage chooses that
track, so that one stick lands on templates with different track counts. The y stage also places
the horizontal wires that name no track. It solves with CP-SAT and keeps these rules:

- Two li1 or met1 wires of different nets stand their spacing rule apart where their columns
  overlap.
- Two vias in one column stand at least two tracks apart (ct.2 between the mcons, m1.2 between
  the pads).
- A via keeps its spacing rule from another net's li1 or met1 wire that crosses its column.
- An li1 wire keeps clear of the li1 rails, and a met1 wire or a via keeps clear of the met1 rails.
- An li1 wire or a via keeps clear of other nets' straps and poly contact pads in its columns.

Among the choices that keep the rules, the y stage first keeps other nets' met1 two tracks from a
pin that stands at a poly contact, where possible, because the router lands an mcon and a met1
pad there. It then takes the least vertical wire.

Track names are lower case letters, digits and underscores, beginning with a letter. A name that
reads as a track number (`t1`) or as a wire end (`n`, `p`, `pc`, `vgnd`, `vpwr`, `h`) is refused
as a track name. A `balance` statement names two track names without a step, and each must be
used by a horizontal wire or a via. The template must have a pair of tracks symmetric about its
middle.

## 6. Folding

Device sizes are the netlist's and the same in every template. Where a device is wider than the
template's band, its gate column is split into fingers. Each row's device takes the fewest fingers
that fit its band, and the column spans the larger count. The width is shared among the fingers as
evenly as the 5 nm grid allows, the wider fingers first (right of a mirror axis, last). No finger
may be narrower than its model's `w_min` (`rules/sky130.toml`), and a device that can't fold
legally is an error that names the row's line. A device shorter than its model's `l_min` is an
error too. Where a column folds, the other row must hold a device or a break in that column.

With an even finger count both outer columns of the device carry its left-hand net (right of a
mirror axis, its right-hand net), and the inner source/drains alternate, beginning with the other
net. Where the source/drain that changes net is shared with the next device, the compactor takes
one finger more, so that each side keeps its net. A vertical wire at a folded device's side column
is drawn at each inner source/drain of that device on the wire's net as well. One poly contact
serves all the fingers, which a poly bar on the contact's row joins. The contact stands on the
first finger, or right of a mirror axis on the last, and so do the column's wires, vias and pins.
Inside a crossover window a folded column may stand on the finger nearest the axis instead
(section 7).

### Rows that fold apart

Where the two devices of a column take different counts, as a wide pfet over a narrow nfet, the
row with fewer fingers folds on its own:

- Its fingers stand side by side at one end of the column, and the rest of its diffusion runs on,
  with no gate over it, to the stick's source/drain on that side. The run stays one diffusion from
  the stick's first contact to its last. The bare stretch lies on the side whose net is the row's
  rail (VGND in row n, VPWR in row p), so that it adds no diffusion to a signal net. Where neither
  side is the rail, the stretch carries the signal net and the compactor warns.
- The source/drain between the fingers and the stretch is contacted and strapped to the rail,
  so that the stretch adds no resistance in series with the device. On a signal net it is left
  without a contact (`~NET`).
- The other row's fingers over the stretch gate that row alone. Their poly reaches the poly bar
  and ends there, poly.4 (`space.poly_diff`) short of the stretch, and at least poly.8
  (`extension.poly_endcap`) past their own diffusion on both sides. A finger that would end
  closer is an error. The template's poly contact rows keep licon.14 to both bands, which already
  holds poly.4 for the bar.
- An even count in a row that folds apart would bring that row's left-hand net out at the side
  column where the stick put the right-hand one, so the row takes one finger more where that
  finger stays at `w_min`. Only where it would not does the row fold even.
- The longer row's inner source/drains on a signal net, and a side column's contact to which an
  even fold gave a signal net, are joined by an li1 comb: one horizontal li1 wire through the
  contacts of that net in the column and at its side columns, on a track that the y stage chooses
  clear of other nets' straps, contacts and wires, and an li1 from each of those contacts to it. The y stage takes the track with the least li1 from the contacts to the
  comb. A column whose inner source/drains on two signal nets would each need a comb is an error.
- Where a row folds even, its side column holds the row's other net, and a vertical wire of the
  stick that ends there in that row stops li.3 short of that contact's strap. The comb, or inside
  a crossover window the taps of section 7, joins the row's contacts of the wire's net elsewhere
  in the column.

Rows that take the same count fold as before. In a mirrored cell the column right of the axis
folds as the mirror of its partner: its shorter row's fingers stand at the mirrored end, its even
folds end on the mirrored net, its wider fingers stand last, and the two combs lie on one track. A
column on the axis centres its shorter row's fingers, and one that cannot is an error.

## 7. Mirror and crossover

A matched cell, such as the entropy latch, names its two matched nets and its axis with `mirror`.
The compactor then binds each pair of columns whose positions mirror about the axis, whose
tokens are of the same kinds and whose rows fold into the same counts, finger by finger, so that
x(c) + x(c') = 2 x(axis) (section 6 says how such columns fold mirrored). A column on the axis
mirrors itself finger by finger. Two mirrored columns that hold different elements are not bound,
and they are listed as a warning.

Wires, poly contacts, vias and pins pair by position too, never by net name. A horizontal wire
pairs with one at the mirrored columns on the same track, and a vertical wire pairs with one of the
same layer and ends at the mirrored column. Pin pads at mirrored columns mirror each other, and a
pin on the axis sits on it. A wire, poly contact or via whose mirrored position holds no partner
is placed as written and listed as a warning. A moved wire therefore shows in the symmetry test
and does not stop the build.

Wires, poly contacts and vias that lie wholly inside the crossover window are not paired, because
the two nets cross the axis there in a structure of their own. The columns inside the window are
still mirrored. The compactor labels both nets in the layout and writes the axis and the window
into `build/T/compact/CELL.shapes.json`. A `mirror` that names a net the netlist lacks, or a
crossover window outside the cell's columns, is an error.

### Folded columns in the crossover window

The wires that cross the axis inside the window lie on two tracks, one nearer each row, so the two
nets' crossing wires pass over different rows. Over an unfolded column the two rows hold alike
devices. Over a column whose rows fold apart they do not (the extra fingers of one row face a bare
stretch in the other), and a crossing wire that ran over the whole column would give its net more
capacitance than its partner's. A folded column inside the window and off the axis is therefore
drawn for the crossing wires wherever each signal net of its devices has a met1 wire of its own
across the whole column, as V1's and V2's wires on track `ta` cross columns 7 and 11 of the latch:

- Its poly contact, wires, vias and pins stand on the finger nearest the axis, so that the
  crossing wires run over no more of the column than over an unfolded one.
- An li1 comb would cross that finger's wires, so no comb is drawn. Each contact that a comb would
  join, except those at the side column nearer the axis, is joined instead by an li1 to an mcon on
  its net's met1 wire across the column. The y stage keeps that li1 and its pad clear of other
  nets' li1 in the contact's column.
- Where its rows fold apart and a row folds even, that row brings out the net on the axis side at
  both ends, so that the side column that changes net is the outer one, which the crossing wires
  do not reach. That contact is joined to its net's met1 wire as well.

A folded column inside the window without such a met1 wire is drawn as in section 6.

### Symmetry test

The symmetry test (`make symmetry-a`, `make symmetry-b`) reads that file with the cell's GDS, CDL
and stick. Outside the window every drawn layer must mirror about the axis. Inside it the device
layers must mirror, and the two matched nets must have equal area and perimeter on each layer.
The wiring of either net inside the window that the mirror image of the other's does not cover
must keep off the fingers of each folded device other than the one nearest the axis, from the
middle of the source/drain beside that finger outward. The test finds the gate lines inside the
window as poly over diffusion, and their count must equal the fingers into which the stick's
columns there fold. Each device must equal the device at its mirrored column in W, L, model and
fingers, with its terminals on the mirrored nets.

A variant compacted from another cell's stick (`sarco compact --stick`), such as the latch study's,
is tested with `--variant-of` naming that cell, and the build folder that holds it:
`python -m sarco.symmetry -T b eqlatch_core_a4 V1 V2 --build build/study --variant-of rng_eqlatch_s`.
The stick must then be of the cell named, as it must otherwise be of the cell tested.

## 8. Poly contact heights

A poly contact stands on its template row unless the stick marks it `auto` or it is one part of a
split gate. The y stage then chooses its height on the 5 nm grid, from the actual extents of the
devices in its column and in the two columns either side. Its licon keeps licon.14 from every n
diffusion there and licon.9 + psdm.5a from every p diffusion there, so a narrow device leaves room
in the channel. A contact inside a diffusion run is spaced from that run by its height alone, and
the x stage spaces it only from other runs.

The y stage takes the heights by CP-SAT, in the following order of importance:

1. The two parts of a split gate stand at least the stagger distance apart, and contacts at mirrored
   columns take one height.
2. A contact with a pin keeps a pin-grid point inside its li1 pad.
3. As many pairs of contacts two columns apart or closer as the channel allows stagger, that is,
   stand the stagger distance apart in y. Such heads need no poly.2 in x.
4. Each contact stands as near its template row as it can.

The stagger distance is the greatest of two heads and poly.2, two pads and li.3, and two licons
and licon.2. The value for the rules in use is given in the following table.

| Rule | Value (um) |
|---|---|
| Poly head height (licon.1 + 2 licon.8a) | 0.33 |
| poly.2 | 0.21 |
| Stagger distance | 0.54 |

A folded gate keeps its contact on the template row, because the poly bar that joins its fingers
stands there, and `auto` on a folded column is an error. A contact for which no height in its range
keeps these rules is an error that names its line.

The template's npc band encloses the contacts on its rows. A contact outside the band gets its own
npc, npc_pc wider than the licon on every side and reaching the band. The x stage keeps it
licon.4 from the diffusion contacts. Two such tabs on one side of the band that stand closer than
npc.2 are joined, so that the npc has no notch.

## 9. Split gates

A `split col C` statement cuts the poly of column C between its rows. Each row must hold a device
there, and the two must have different gate nets. Each part is contacted by a `contact` statement
that names its net, and the y stage places the two contacts in the channel as section 8 describes,
the n part's below the p part's. The n part runs from its end cap to the top of its own contact's
head, and the p part from the bottom of its head to its end cap, so poly.2 separates the two. A
split column must not fold, and a vertical poly wire on it is an error.

The clocked inverter below gates the pfet of column 3 by CLKB and the nfet by CLK.

    cell cinv_1
    row p  VPWR mp1 ~pm mp2 Y
    row n  VGND mn1 ~nm mn2 Y
    split col 3
    contact A    poly col 1
    contact CLK  poly col 3
    contact CLKB poly col 3
    wire Y li1 col 4 n p

A split needs room in the channel. The n diffusion's top and the p diffusion's bottom must stand
1.135 um apart, which is licon.14, the stagger distance, licon.9 + psdm.5a and a licon. In
template A the parts therefore fit only over narrow devices (an nfet of 0.42 um allows a pfet of
at most 0.695 um), while template B holds a split over devices of its full bands.

## 10. Horizontal poly

A horizontal poly wire joins gates of its net across the channel, at the height of a poly contact
rather than on a track, so it can be written in both templates. It stands at the first poly
contact of its net between its end columns, or where none stands there, on the template row that
`row R` names (0 when omitted). It is drawn as high as a poly contact's head. Poly of its net in
the columns that it spans is joined by it, so the x stage keeps no poly.2 between them.

A poly contact can stand off the gates, in a source/drain column, where a horizontal poly wire of
its net passes. Its range of heights then counts the diffusion three columns either side. A rail
strap in that column ends li.3 short of its pad as in section 1, and a signal strap there that
comes closer than li.3 is an error. The two inverters below share one contact between their rail
contacts, so that each gate stands licon.11 from the rail contact.

    cell inv2_1
    row p  Y1 mp1 VPWR mp2 Y2
    row n  Y1 mn1 VGND mn2 Y2
    contact A poly col 2
    wire A poly cols 1 3

A horizontal poly wire must keep the following, and a wire that does not is an error that names
its line:

- It crosses no gate of another net, and no split gate, between its ends.
- Each end stands on a gate of its net or on a poly contact of it.
- It passes no poly contact of another net closer than the stagger distance in y.
- Its head keeps poly.4 from the diffusion of every device under it and beside its ends.
- Where it ends on a split gate, the other part's contact stands the stagger distance away on the
  far side, so that the cut keeps poly.2.

## 11. Vias and minimum areas

An mcon of a via must lie inside li1 of its own net at its column, other than the via's own pad
(ct.4). A via that lands on no such li1 is an error that names its line, because its pad alone
would be an island of li1 under li.6 and its net would fall apart. After the x stage every piece
of li1 must meet li.6 and every piece of met1 must meet m1.6. A piece that does not is an error
that names the lines of the statements that drew it.

