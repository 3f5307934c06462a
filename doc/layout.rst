Detector front end layout
=========================

The PFD, the charge pump, the CDAC and the comparator are drawn as one leaf cell, tdc_frontend.
These four blocks set the detector's gain mismatch and step, so they are the part of the detector
whose layout matters. The SAR logic, cpbias and the bias stay schematics. The cell is drawn by
layout/tdc_frontend.py with gdstk, and `make gds` writes build/gds/tdc_frontend.gds. The GDS is
built, never committed.

.. image:: plots/tdc_frontend.png
   :alt: tdc_frontend layout

The picture is drawn from the GDS by tools/plot_layout.py (`make layout-plot`, KLayout's Python
module).

Floor plan
----------

The transistors sit in one band along the bottom of the cell, and the capacitors above it. The
band is an n row at the bottom, a routing channel in the middle and a p row on top. Each net of
the band has one horizontal metal-2 trunk in the channel. An nfet's source, gate and drain drop
onto their trunks on metal 1, and a pfet's on metal 3, so the two rows can share the same x
without their stubs meeting. A source on VSS or VDD goes straight to its row's rail instead. The
rails sit on tap strips (p+ under the n row, n+ on top of the p row), so every device is within
a few um of its well or substrate tie. There are no guard rings yet. Every pfet but the
comparator's pair sits in the p row's VDD well, the pair sits in its own TAIL well, and the PFD's
switching and the array share the substrate that the n row's tap strip ties to VSS. A ring around
the PFD and one around the pair come first when the PFD gets its own local wiring.

From left to right the band holds the comparator, the CDAC's drivers and the pump with the PFD
in its middle:

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Section
     - Position
     - Order
   * - comparator
     - left of the array
     - its input pair in its own n-well tied to TAIL (a tap column and a tap strip), fingers
       interleaved ABBA
   * - CDAC drivers
     - under the array
     - the P plate's drivers, the reset-order inverters, then the N plate's drivers in mirror order
   * - pump and PFD
     - right of the array
     - the UP side, the reference diode and the reset inverter, the PFD, then the DN side in
       mirror order

The CDAC's drivers sit right under the array, so each bottom-plate net runs straight up. The
pump sits right of the array. Its outputs reach the plates through the TOPP and TOPN trunks,
which are given the same span over the whole band, so both plates carry the same length of trunk
whatever the pump's place. The PFD sits between the pump's UP and DN halves, so UP and DN are
equally short (37 fF each). In a first drawing the PFD sat at the left end and UP and DN ran
350 um to the pump, with 64 and 85 fF. Wide devices are drawn as fingers of at most 10 um, which
LVS merges back.

Array and plates
----------------

Each plate has 88 units of 1.17 um (63 for the code and 25 for the reset lift). They sit in a 10
by 24 array at a pitch of 2.8 um: eight active rows of 22 units, a dummy row above and below, and
a dummy column at each end. The rows from the bottom are P, N, N, P, P, N, N, P, so both plates
have their centroid at the array's centre. Within a plate's four rows, every unit of bit k has a
partner of bit k at the point reflected through the centre, so each bit's centroid is the
array's centre too. The one exception is the single LSB unit, whose partner is a lift unit.
The small bits sit nearest the centre, and the MSB, bit 4 and lift units are spread over the
rest by largest remainder. Both plates use the same pattern, so they have the same neighbours
and the same edge.

Every unit's top plate is contacted by one via3 at its centre. A row's units share a metal-4 strip,
and the strips of the P rows meet a metal-4 spine left of the array, while those of the N rows meet
a spine to its right. The two combs are mirror images of each other. Each spine comes down to its
trunk in the band and goes up to the plate's fixed capacitor (17.67 um square, 0.64 pF) above the
array, TOPP's on the left and TOPN's on the right. The bottom plates drop on metal 2 to metal-1
trunks in a channel under each row, which run out to a metal-3 bus for each bit at the array's
side, P on the left and N on the right. The buses come down to the drivers' trunks in the band. A
dummy has its two plates shorted by a via3 beside the MIM and drops to a VSS trunk under its row,
so no extracted node floats.

MIM rules set the pitch. A unit must be 1.34 um from any met3 that is not its own plate (Magic's
capm.11) and 1.2 um from another unit's bottom plate (the KLayout deck's capm.2b).

Checks and figures
------------------

The configuration signoff/tdc_frontend.toml judges the cell on the locked front-end limits.
`signoff run signoff/tdc_frontend.toml` (after `make gds`) on 5a2b05d gave zero DRC errors in
Magic's full rules and in the kit's KLayout deck, an LVS match against blocks/tdc_frontend.spice,
the extracted netlist (capacitance only), and the planted slip caught (the via2 under TOPP's
spine left out, tests/faults/frontend_plate_via.patch, fails LVS). The cell is 410.8 by 133.5 um.

The `frontend` bench (benches/frontend_bench.py) runs the extracted cell alone with nominal
devices. A warm-up conversion is followed by four with DIV at +100, +400, -100 and -400 ps from
REF, each after RST and CLR, and TOPP - TOPN is read 5 ns after REF's edge. Each side's gain is
the slope between its two points, so the overlap pulse and any offset drop out, and the row is
100 (lead / lag - 1). Its reference current is I_cp/10 as cpbias sets it (50.3 uA at 1.8 V).

.. list-table:: frontend_mismatch, limit +-2 %
   :header-rows: 1

   * - Netlist
     - tt
     - ss
     - ff
   * - extracted layout, 5a2b05d
     - -7.63 %
     - +0.49 %
     - -10.17 %
   * - schematic (`signoff sim ... --schematic`)
     - -0.01 %
     -
     -

The row is missed at tt and ff and is on the pending list. The gains are 0.35 and 0.38 mV/ps at tt
against 0.51 in the schematic, since the drawn wiring adds about 210 fF to each plate. The
difference between the sides comes from the pump's current-source gates GU and GD. They sit behind
the 5 kOhm filter resistors with no reservoir, because xcgu and xcgd are wired with the gate on VDD
and GU or GD on the drain, so the 85 to 90 fF of wiring on each gate, much of it to SU and SD,
couples the steering into the source current. With the wiring capacitance of GU, GD and IB_CP taken
out of the extracted netlist the ff case gives -0.29 % (a hand run of the bench's own deck on
f98c573, which differs from 5a2b05d only in the dummies' tie). The PFD is the other weak spot. Its
inner nets carry 19 to 35 fF of wiring, against the 0.3 to 4.5 fF that its schematic estimates,
because every stub crosses the shared channel.

Each corner of the bench takes 18 to 21 s of ngspice analysis time.
