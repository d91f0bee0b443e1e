======================
shade33 slice template
======================

Every shade33 cell is a slice. Its width is a whole number of pitches, and its height, rails, wells and
ties are those of the template described here. All lengths are in um. Rules are cited by their names in
the SG13G2 Layout Rules, and their values are those of the kit's rule table.


1. Site and size
================

The cells are placed on one site, whose properties are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Property
     - Value
     - Set by
   * - Site
     - shade33_site
     -
   * - Class
     - CORE
     -
   * - Symmetry
     - X Y
     - Rows flip about a shared rail, and cells may be mirrored about their centre.
   * - Width
     - 0.48
     - The Metal2 pitch of the kit's technology LEF, in which Metal2 is vertical.
   * - Height
     - 4.62
     - 11 tracks of 0.42 um, the Metal1 pitch of the kit's technology LEF, in which Metal1 is
       horizontal.
   * - Cell width
     - n x 0.48
     - A whole number of sites.

shade33 library architecture, section 2, started at 5.04 um (12 tracks) and allowed 4.62 to 5.46 um.
The template takes the lowest value. At 4.62 um the fixed part of the vertical stack, given in section 2
below, takes 0.58 um at each rail and 1.24 um between the rows. That leaves 2.22 um for the two device
rows, 0.74 um for the NMOS row and 1.48 um for the PMOS row. At this height the eight cells built so
far pass the drc, abutment, lvs, pex, lef and original checks of ``signoff run signoff/shade33.toml``,
as run by ``make check``.
Section 5 shows that the plain latch and the TMR voter, which the plan asks to sketch before the height
is frozen, fit in one row of each type.

The nearest thick-oxide library in an open kit has a 4.07 um row, an inverter of
5.86 um2 and a NAND2 of 9.77 um2. The height of shade33 is the lowest the plan allows, and the
thick-oxide rules of the stack take 2.40 um of it before any device is placed, so shade33 cells are
larger. Its inverter is 6.65 um2.


2. Vertical stack
=================

The table below gives each edge of the template, measured upwards from the VSS edge at y = 0, with the
rule that sets it. The NMOS row width is the one free value of the stack. The PMOS row takes what is
left, so a change of height moves only the top of the PMOS row.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Item
     - Edge or size
     - Set by
   * - ThickGateOx, bottom edge
     - -0.42
     - TGO.a, 0.27 um past the ptap Activ.
   * - VSS rail, Metal1
     - -0.22 to 0.22
     - 0.44 um wide and centred on the edge, for the IR drop of a 3.3 V row.
   * - ptap pSD band
     - -0.18 to 0.18
     - pSD.c1, 0.03 um over the ptap.
   * - ptap, Activ
     - -0.15 to 0.15
     - 0.30 um, which is Cnt.c + Cnt.a + Cnt.c, centred on the edge.
   * - NMOS gate poly, lowest edge
     - 0.40
     - Gat.c, an end cap of 0.18 um.
   * - Internal Metal1, lowest edge
     - 0.44
     - M1.e, 0.22 um from a line wider than 0.30 um.
   * - NMOS row
     - 0.58 to 1.32
     - pSD.j1, 0.40 um from the ptap pSD band to the NFET gates. The width of 0.74 um is row_n of
       the template.
   * - Middle gap
     - 1.32 to 2.56
     - NW.d1 + NW.c1, 1.24 um.
   * - NWell, bottom edge
     - 1.94
     - NW.d1, 0.62 um from the NMOS Activ.
   * - PMOS pSD band
     - 2.16 to 4.44
     - pSD.i1, 0.40 um past the PFET gates at both ends of the row.
   * - PMOS row
     - 2.56 to 4.04
     - NW.c1, 0.62 um inside the NWell edge. The top is pSD.i1 below the top of the PMOS pSD band.
   * - Internal Metal1, highest edge
     - 4.18
     - M1.e, 0.22 um from the VDD rail.
   * - PMOS gate poly, highest edge
     - 4.22
     - Gat.c, an end cap of 0.18 um.
   * - VDD rail, Metal1
     - 4.40 to 4.84
     - As the VSS rail.
   * - ntap, Activ
     - 4.47 to 4.77
     - As the ptap. The PMOS pSD band ends pSD.d1 (0.03 um) below it.
   * - Cell top edge
     - 4.62
     - 11 Metal1 tracks.
   * - ThickGateOx, top edge
     - 5.04
     - TGO.a, 0.27 um past the ntap Activ.
   * - NWell, top edge
     - 5.39
     - NW.e1, 0.62 um past the ntap, which is 0.77 um past the top edge.

The other rules between these edges hold with margin. NWell keeps 1.79 um from the ptap against NW.f1
(0.62 um), and the PMOS pSD band keeps 0.84 um from the NMOS gates against pSD.j1 (0.40 um). The
narrowest margin is at the tie contacts, where the pSD edges keep 0.10 um against Cnt.g1 and Cnt.g2
(0.09 um).

The middle gap carries the poly contacts of the gate inputs, the pin landings and the Metal1 that joins
the two rows. Every gate is one straight poly line across both rows, contacted in the gap.


3. Horizontal rules
===================

The table below gives the horizontal values of the template with the rule that sets each.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Item
     - Value
     - Set by
   * - Pitch
     - 0.48
     - The Metal2 pitch of the kit's technology LEF.
   * - Pin tracks
     - x = 0.24 + k x 0.48
     - The centre of each pitch. Metal2 runs vertically on these tracks.
   * - Pin landing, Metal1
     - 0.21 x 0.29
     - V1.a (0.19 um) with V1.c (0.01 um) at the sides and V1.c1 (0.05 um) at the ends.
   * - Pin Metal1 area
     - 0.09 um2 or more
     - M1.d.
   * - Tie contacts
     - x = 0.24 + k x 0.48
     - One Cont per pitch in both ties, on the pin tracks.
   * - Gate length
     - 0.45
     - Gat.a3 for NMOS. The PMOS minimum Gat.a4 is 0.40 um, and one straight poly line serves both
       rows.
   * - Activ to side edge
     - 0.105 or more
     - Half of Act.b (0.21 um), so that abutted cells keep Act.b. The abutted ties are the exception.

Signal pins are drawn on Metal1, and each holds a Via1 landing centred on a pin track. The router draws
the Via1, and the cell does not. Because a cell is a whole number of pitches wide, a mirrored cell keeps
its landings on the tracks.

The kit's technology LEF gives Metal2 an offset of 0, and the flow's own ihp-sg13g2 platform places
Metal2 tracks at a pitch of 0.42 um. The routed block's track file must therefore place Metal2 tracks at
0.24 + k x 0.48 um from a row origin on the 0.48 um grid, or the pin landings fall between tracks.

The layers that run past the side edges are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Layer
     - Past each side edge
     - Set by
   * - NWell
     - 0.62
     - NW.e1 past the ntap, which runs to the edge.
   * - PMOS pSD band
     - 0.18
     - pSD.c, so that PMOS Activ 0.105 um from the edge is enclosed with room to spare.
   * - ptap pSD band
     - 0.03, or 0.11 in a one-pitch slice
     - pSD.c1, and pSD.k in a one-pitch slice.
   * - ThickGateOx
     - 0.27
     - TGO.a past the tie Activ, which runs to the edge.
   * - Rails and tie Activ
     - 0
     - They end at the edge and continue in the neighbour.

In a one-pitch slice a ptap pSD band 0.03 um past the edges would be 0.54 x 0.36 um, which is 0.194 um2
against pSD.k (0.25 um2). The template extends it to 0.11 um, which gives 0.70 x 0.36 um and 0.252 um2.
Slices of two pitches or more keep 0.03 um.

Abutment merges every overhang with the same layer of the neighbour. Each overhang lies in the same band
of y as the neighbour's shape on that layer, and that shape reaches its own side edge or beyond, so the
two overlap and form one shape. The rules treat shapes of one layer closer than NW.b (0.62 um), pSD.b
(0.31 um) and TGO.e (0.86 um) as merged, and overlapping shapes leave no space to check. The rails and
ties join into continuous strips along the row. Rows that flip about a shared rail overlap in the same
way. NWell reaches 0.77 um and ThickGateOx 0.42 um past the VDD edge, and the ptap pSD band and
ThickGateOx reach past the VSS edge.


4. Tap policy
=============

Every slice carries its own ties under both rails, like the kit's core cells. The ptap lies under VSS
and the ntap under VDD, with one Cont per pitch, and abutment joins them into continuous ties along the
row. The limits that the ties must meet are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 50

   * - Rule
     - Limit
     - Drawn
     - Distance
   * - LU.a
     - 20.00
     - 1.91
     - From the lowest PMOS Activ edge (2.56 um) to the ntap (4.47 um).
   * - LU.b
     - 20.00
     - 1.17
     - From the highest NMOS Activ edge (1.32 um) to the ptap (0.15 um).
   * - LU.c, LU.c1
     - 6.00
     - 0.16
     - Tie Activ beyond the nearest Cont.

No row therefore needs a tap cell for latch-up. The dense ties also keep charge collection local, which
the multiple-upset measurements cited in shade33 library architecture, section 2, tie to fewer clustered
upsets. shade33_tap_1 is a slice of ties only, placed beside hardened latches where more substrate and
well contact is wanted. It is not built yet.


5. Device floorplan of the latches
==================================

The plan asks that the plain latch and the TMR voter be sketched in the template before the height is
frozen, and this section gives that sketch. Its figures are estimates from the rules, not drawn layouts.
They count the diffusion only. Metal1 in the middle gap, pin access and the poly contacts are not
checked. Section 6 describes the plain latch as it is now drawn.

The estimate places gate columns along the rows with the lengths in the table below. With one straight
poly line per column, a column carries the same gate net in both rows, and the space between two columns
is the larger of the two rows' needs.

.. list-table::
   :header-rows: 1
   :widths: 48 12 40

   * - Length along the row
     - um
     - Set by
   * - Gate
     - 0.45
     - Gat.a3
   * - Contacted source or drain at an Activ end
     - 0.34
     - Cnt.c + Cnt.a + Cnt.f
   * - Contacted source or drain between two gates
     - 0.38
     - 2 Cnt.f + Cnt.a
   * - Uncontacted node between two series gates
     - 0.25
     - Gat.b1
   * - Diffusion break between two gates
     - 0.89
     - Two contacted ends and Act.b
   * - Activ margin at each side edge
     - 0.105
     - Half of Act.b

The plain latch of shade33 library architecture, section 1, has 12 FETs. They are a GATE inverter, a
transmission gate into the storage node n1, a forward inverter from n1 to n2, a clocked-inverter keeper
from n2 back to n1, and an output inverter from n2 to Q. Its six NMOS and six PMOS devices fill six
columns. The two switches of the transmission gate take opposite clocks and cannot share a column. Its
NMOS shares a GATE column with the keeper's clocked PMOS, and its PMOS shares a GATE_N column with the
keeper's clocked NMOS. The narrowest order with straight poly is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 10 14 26 26 24

   * - Column
     - Gate net
     - NMOS
     - PMOS
     - Space to next
   * - 1
     - GATE
     - GATE inverter
     - GATE inverter
     - 0.89, PMOS break
   * - 2
     - GATE_N
     - keeper clock
     - transmission gate
     - 0.38
   * - 3
     - n2
     - keeper data
     - keeper data
     - 0.38
   * - 4
     - GATE
     - transmission gate
     - keeper clock
     - 0.89, break in both rows
   * - 5
     - n1
     - forward inverter
     - forward inverter
     - 0.38
   * - 6
     - n2
     - output inverter
     - output inverter
     -

The width is 2 x 0.105 + 2 x 0.34 + 6 x 0.45 + 2.92 = 6.51 um, which rounds up to 14 pitches (6.72 um,
31.05 um2). No other order or orientation of the twelve devices in six straight columns is narrower. If
the poly of columns 2 and 4 is cut in the middle gap, so that each row carries its own clock, both
breaks can fall in one gap and the estimate drops to 5.87 um, or 13 pitches, at the cost of two more
poly contacts in the gap.

The TMR voter has 12 FETs. A mirror majority gate of five NMOS and five PMOS devices drives the inverted
majority node m, and an output inverter drives Q. With the copy outputs Q1, Q2 and Q3, the columns run
Q3, Q1, Q2, Q1, Q2 and m. Both rows then form one unbroken strip with one uncontacted series node. The
node between the Q3 device and the parallel Q1 and Q2 devices appears twice in the strip and is joined
in Metal1. The spaces are 4 x 0.38 + 0.25 = 1.77 um. The width is
2 x 0.105 + 2 x 0.34 + 6 x 0.45 + 1.77 = 5.36 um, which rounds up to 12 pitches (5.76 um).

The two estimates are summarised in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 10 14 14 16 18

   * - Design
     - FETs
     - Columns
     - Breaks
     - Width (um)
     - Pitches
   * - Plain latch
     - 12
     - 6
     - 2
     - 6.51
     - 14
   * - TMR voter
     - 12
     - 6
     - 0
     - 5.36
     - 12

Every device of both designs fits the rows as drawn in the template, NMOS up to 0.74 um and PMOS up to
1.48 um wide, so neither needs folding or a second row pair.


6. The drawn plain latch
========================

shade33_dlat_1 is drawn by shade/cells/dlat_1.py on 14 pitches, 6.72 by 4.62 um or 31.05 um2, the width
that the estimate of section 5 gave. Its order of devices is not the estimate's, because that order
puts both clocks of the transmission gate and of the keeper on split poly, and their crossing in the
gap leaves no Metal1 path for the storage nodes. The drawn order gives every column one gate net in
both rows. It has three strips, listed from left to right in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 16 35 35

   * - Column
     - Gate net
     - NMOS
     - PMOS
   * - 1
     - GATE
     - GATE inverter
     - GATE inverter
   * - 2
     - GATE
     - transmission gate, D to store
     - keeper clock, VDD to stack_p
   * - 3
     - store_n
     - keeper data, store to stack_n
     - keeper data, stack_p to store
   * - 4
     - gate_n
     - keeper clock, stack_n to VSS
     - transmission gate, store to D
   * - 5
     - store
     - forward inverter
     - forward inverter
   * - 6
     - store_n
     - output inverter
     - output inverter

Columns 2 to 4 share one strip in each row. Its NMOS row runs D, store, stack_n and VSS, and its PMOS
row runs VDD, stack_p, store and D, so D and store each appear at different places in the two rows.
The latch therefore uses routing that the combinational cells do not need. The connections are given
in the table below, with heights measured from the VSS edge.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Net
     - Route
   * - D
     - Metal1 at 1.94 um across the middle gap, from the NMOS contact at the left of the strip to the
       PMOS contact at its right. The pin is on the Metal2 track at x = 2.16 um.
   * - GATE
     - A poly bridge at the top of the gap joins the inverter input to column 2. The pin is on the
       inverter input at x = 0.72 um.
   * - gate_n
     - The inverter drains are joined through the gap and run along a Metal1 track at 0.44 to 0.60 um,
       under the NMOS row, to column 4, where they rise over the gate to a poly contact.
   * - store
     - The NMOS side reaches the PMOS side through one Metal2 jumper on the track at x = 3.12 um. The
       PMOS side runs on a Metal1 track at 3.10 um across the PMOS row and drops between the strips to
       the forward inverter.
   * - store_n
     - The forward inverter drains reach the output inverter gate with poly contacts low and high in
       the gap, and column 3 over a second Metal1 track at 3.44 um across the PMOS row.
   * - Q
     - Drains joined through the gap, pin on the Metal2 track at x = 6.48 um.

The Metal2 jumper is the only Metal2 of the library's cells. The LEF lists it as an obstruction on the
track at x = 3.12 um, which no pin of the latch uses. The NMOS contacts passed by the track under the
row sit at 0.925 um so that they clear it. The transmission gate and keeper use the full row widths,
0.74 um NMOS and 1.48 um PMOS. The keeper is clocked, so it is off while the transmission gate writes,
and its size does not oppose the write.

The latch's drc, abutment, lvs, pex, lef and original items pass in
``signoff run signoff/shade33.toml --only drc,abutment,lvs,pex,lef,original``, run in the session that
drew it. That run gave 6.99 fF of wiring capacitance in the extracted netlist.


7. Template changes
===================

slice/template.toml holds the chosen values of the template. They are the site name, pitch, track count
and track pitch, the rail width, the tie Activ, the gate length, the NMOS row width and the pin track
offset. shade/template.py reads the file together with the kit's rule table and computes every other
edge of sections 2 and 3. Every generator takes its geometry from that result, and the LEF writer takes
the site name and size from it.

A change of the template is made in slice/template.toml alone, and a change of a rule value in the kit
needs no edit. ``make`` then rewrites the GDS of every cell and the LEF, ``make lef-update`` copies the
LEF to the committed lef/shade33.lef, and ``make check`` runs the sign-off of every cell, which also
compares the committed LEF with the rebuilt one. The template refuses a gate length below Gat.a3 or
Gat.a4, and an NMOS row that leaves no room for a PMOS row. Cell widths in pitches belong to each
generator and do not change with the height.
