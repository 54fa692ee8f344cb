Layouts
=======

Every layout is drawn by a program, never by hand: the kit's Magic device generators draw the devices, and
``simdeltaclock.layout`` places them, draws the taps, wells and wires, and writes the GDS. No GDS is committed. The
first cell is the OTA of the first integrator (``doc/ota.rst``).

Building a layout
-----------------

``simdeltaclock build`` (or ``make build``) writes the netlists, then every layout. For the OTA it runs these steps:

1. It reads ``design/modulator.toml`` and renders ``templates/cells/ota.sp.j2`` from it. The devices, their nets
   and their sizes come from that schematic, so every W and L is the design file's. ``layout/ota.toml`` says only
   where each device goes.
2. A probe run of Magic generates each distinct device cell once, in ``build/layout/ota_probe/``, and the program
   reads back its diffusion, contacts and gate contacts from the saved ``.mag`` files.
3. The program places the rows, chooses the tracks and spines, and writes the whole drawing as a Magic Tcl
   script, ``build/layout/ota.tcl``. The script calls ``magic::gencell_makecell`` for each device, places the cells,
   paints the taps, wells, wires and vias, labels the ports, and writes the GDS.
4. Magic runs that script in batch in ``build/layout/ota/`` (``magic.log`` beside it). The script checks that each
   device lands where the program expects it, and a Tcl error, an unknown generator or layer, a non-zero exit
   code or a missing GDS stops the build with the reason and the log's path.
5. KLayout's Python (``$PYTHON_EXE`` where it is set, else the virtual environment's Python with the klayout package) adds EXTBlock (111/0) over each rppd body and
   its heads, grown by 0.18 um as Magic's own rule would, because Magic leaves that layer out of its GDS. It writes
   ``build/gds/ota.gds``.
6. KLayout reads the GDS back and the build fails unless every rppd is under EXTBlock, every port has a label on
   metal, and each ring of ``layout/rings.toml`` is closed, has contacts, carries its net's label and holds its
   devices.

Floorplan
---------

The cell is nearly mirror-symmetric about its vertical centre line: the a side (outp, d1n, za) on the left, the b
side on the right, where each transistor is drawn flipped. Rows from the bottom:

=========  ====  ====================================================  ==============
Row        Kind  Groups, left to right                                 Height (y, um)
=========  ====  ====================================================  ==============
sinks      NMOS  xm7a, xm7b                                            1.4 to 6.0
mirrors    NMOS  xmta xmca xmcb, xmt.1 xmb xmnb xmt.2, xmcd xmcc xmtb  7.9 to 12.5
quad       NMOS  xrza, dummy xm1a xm2a xm2b xm1b dummy, xrzb           14.9 to 23.5
pmos_out   PMOS  xm6a xm3c xmd1, xmd2 xm4c xm6b                        29.2 to 34.9
pmos_load  PMOS  xm3, xmpb, xm4                                        36.5 to 42.2
=========  ====  ====================================================  ==============

===================  =======================  ==================================================
Group                Where (x, um)            Notes
===================  =======================  ==================================================
xm7a / xm7b          -24.9 to -0.8 / mirror   10 fingers each, gates joined across the row
CMFB a / b           -18.7 to -11.4 / mirror  tail, sense and reference devices of each side
bias centre          -9.8 to 9.8              the tail in two halves around xmb and xmnb
input quad           -9.5 to 9.5              A B B A (xm1a xm2a xm2b xm1b), a dummy at each end
xrza / xrzb          -20.4 to -11.5 / mirror  rppd along x, the d1n (d1p) end towards the quad
xcca / xccb          -26.5 to -11.3 / mirror  MIM over the sinks and mirrors rows, y 3.0 to 18.2
second stage, trims  -17.2 to -0.5 / mirror   xm6a, xm3c and the CMFB diode xmd1 (xmd2)
fixed loads, pbias   -19.9 to 19.9            xm3, the pbias diode xmpb, xm4
===================  =======================  ==================================================

Taps and rings
~~~~~~~~~~~~~~

A p+ guard ring 1 um wide, tied to vss, surrounds the whole cell; its drawing is the function
``floorplan.guard_ring``. p+ bars 0.7 um wide cross the cell above each NMOS row, so that each NMOS row sits in a
ring of its own, and every NMOS source on vss reaches the tap below its row by a Metal1 stub. The PMOS rows share one
n-well inside an n+ ring tied to vdd; the ring and the n+ bar between the two PMOS rows are 1 um wide (NBL.a), and
every PMOS source reaches the n+ tap on the far side from its gates. vss is the only net that taps the substrate.
The dummies of the quad have gate, source, drain and body on vss.

``layout/rings.toml`` names these rings. After each build KLayout proves that the p+ ring is closed, encloses every
shape of the cell and has every NMOS diffusion in one of its openings, and that the n+ ring holds every PMOS
diffusion; a layout with its guard ring left out fails the build, which ``tests/test_layout.py`` checks.

Wiring
~~~~~~

Each row has two zones of Metal2 tracks, 0.3 um wide at a pitch of 0.52 um. The source-drain tracks run over the
devices, and a via1 joins each contact to the track of its net. The gate tracks run beside the gate contacts, and a
Metal1 riser joins each gate to its track. A net found in more than one zone gets a vertical Metal3 spine with a
via2 on each of its tracks. The spines of the nulling resistors' inner ends run through those ends; every other
spine is placed near the middle of its net's pins, 0.6 um or more from any other spine, and mirrored nets get
mirrored spines. The transistor generators' own vias are turned off, so no Metal2 island is left (M2.d), every
piece of Metal1 is part of a wire (M1.d), and the rppd's end pads get a Metal2 pad of 0.16 um2 each.

Each Miller cap lies just below its nulling resistor. Its top plate (TopMetal1) reaches up to a via stack on the
resistor's far end, 1.2 um clear of the MIM, and its bottom plate (Metal5) reaches up by a tab to a via stack on the
spine of its output, 0.9 um clear of the MIM. The caps lie over the two lower NMOS rows; their bottom plate, the output, is the layer nearest
those rows' wires. On a cell wider than these rows need, each cap moves in from its side until its top plate reaches
the far end of its resistor.

Ports are labelled on metal in the top cell: vss on the guard ring, vdd on the n+ ring, and every other port at the
left end of its lowest track.

Sizes and fingers
~~~~~~~~~~~~~~~~~

W, L and the number of fingers come from the schematic, except where ``[fingers]`` of ``layout/ota.toml`` draws a
device in other fingers with the same total width: the tail in two instances of two fingers, the trim loads xm3c and
xm4c in two fingers of 4 um, the CMFB diodes xmd1 and xmd2 in three fingers of 4 um. LVS merges parallel fingers,
so the schematic is unchanged. The generators draw widths on a 10 nm grid, so xm3 and xm4 (11.5 um in three fingers)
are drawn as 3 x 3.83 um = 11.49 um, 0.1 % short, well inside LVS's 1 %.

Kit settings
~~~~~~~~~~~~

=========================  =============================================================
Generator                  Settings and why
=========================  =============================================================
sg13_lv_nmos, _pmos        guard 0, gate contacts on one side only, viasrc/viadrn/viagate 0
rppd                       bar 0 (CntB.h1), guard 0, its own end vias; EXTBlock added later
cap_cmim                   no guard (guard 1 would make a cap_rfcmim)
=========================  =============================================================

Size and sign-off
-----------------

The cell measures 53.06 x 46.42 um, 2463 um2 (the figure ``ota.area_um2`` of signoff).

The run ``signoff run signoff/modulator.toml --only drc,lvs,pex -v``, from the repository's root, gave::

    PASS  pex          1 of 1 items passed
            pass ota: 196.3 fF and 0 resistors of wiring in build/signoff/modulator/netlists/ota.spice
    PASS  lvs          2 of 2 items passed
            pass ota: 28 devices and 8 ports match
            pass ota/port_order: as the configuration's ports
    PASS  drc          1 of 1 items passed
            pass ota: no violation
    SIGNOFF PARTIAL modulator (not signed off): 3 passed; not run: lock, lef, spec, rebuilt, goals, faults

``signoff extract signoff/modulator.toml ota`` is the quick match while working on the floorplan.

Changing the floorplan
----------------------

A device added to the template must be placed in a row of ``layout/ota.toml``, or the build stops with "the
floorplan places no ...". Rows are lists of groups; groups are 1.6 um apart, devices in a group 0.6 um, a resistor
2 um from its neighbours. NMOS rows must lie below the PMOS rows. The tracks and spines follow by themselves; a zone
that has no free track for a net stops the build with the net's name.
