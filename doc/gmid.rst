gm/ID tables
============

The sizer works from tables of the operating point of nfet_01v8_lvt and pfet_01v8_lvt, one table for each device at each of the five process corners. ``make tables`` (``wurx tables``) builds them into build/gmid/DEVICE_CORNER.npz. They are rebuilt whenever the sweep code changes and are never committed.

Sweep
-----

One ngspice process for each process corner loads the combined library of the kit once, places one single-finger instance of each device at every table width and length, and drives all instances from the same gate, drain and body sources. A nested DC sweep of VGS and VDS is run for every body bias and temperature, and the operating-point vectors of every instance are written to raw files, which are read with spicelib and then deleted. The five processes run at once, one thread each, each in its own run folder build/gmid/runs/CORNER/ with its deck (sweep.sp), log and conditions.json. The simulator options are those of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Axis
     - nfet_01v8_lvt
     - pfet_01v8_lvt
   * - W per finger (um)
     - 0.42, 0.9, 1.1, 2.8, 3.2, 4.8, 5.2, 6.8, 7.5, 20
     - 0.42, 0.53, 0.6, 0.95, 1.1, 2.8, 3.2, 4.8, 5.2, 6.8, 7.5, 20
   * - L (um)
     - 0.15, 0.175, 0.185, 0.24, 0.26, 0.48, 0.52, 0.7, 0.95, 1.05, 1.4, 1.9, 2.1, 2.8, 3.8, 4.2, 5.6, 7.6, 8.4, 12, 20
     - 0.35, 0.48, 0.52, 0.7, 0.95, 1.05, 1.45, 1.55, 1.95, 2.1, 2.8, 3.8, 4.2, 5.6, 7.6, 8.4, 12, 20
   * - VGS
     - 0 to 1.3 V in 10 mV
     - VSG, 0 to 1.3 V in 10 mV
   * - VDS
     - 0 to 1.3 V in 50 mV
     - VSD, 0 to 1.3 V in 50 mV
   * - VSB
     - 0 to 0.4 V in 0.1 V
     - VBS, 0 to 0.4 V in 0.1 V
   * - Temperature
     - -40, 27 and 85 C
     - -40, 27 and 85 C

Each table holds id, gm, gds, gmb, cgg, cgs, cgd and vth of one finger, as magnitudes for the pfet. The kit reports cgs and cgd as dQg/dVs and dQg/dVd, which are negative, so the tables hold their negatives. id is the channel and GIDL current of the drain, without the gmin conductance that ngspice places across each junction.

Model bins
----------

The models are binned in W (nfet at 0.42, 1, 3, 5 and 7 um, pfet also at 0.55 um) and in L (nfet at 0.15, 0.18, 0.25, 0.5, 1, 2, 4 and 8 um, pfet at 0.35, 0.5, 1, 1.5, 2, 4 and 8 um), and the corner sets shift parameters bin by bin. At tt, sf and fs the bins join within 0.3 %, but at ff and ss a current jumps by up to 14 % at a bin edge (nfet at L = 0.18 and 0.25 um, pfet at W = 0.55 and 1 um). Every bin therefore holds two table points of its own, each at least 2 % from the edges it shares with other bins, and the wider length bins (0.5 to 1 um and 2 to 20 um for both devices, 1 to 2 um for the nfet) hold a third. A lookup interpolates among the points of the bin that holds the requested W and L, and extrapolates from them to the edges of that bin.

A width exactly on a bin edge is taken by ngspice from either bin, depending on how it was written. A pfet of W = 1 um and L = 1 um given as a literal width fell into the upper bin in an ngspice run made while the tables were built, and one given by a parameter falls into the lower bin, where it leaks 7 % more at ff and 85 C. Unit fingers are therefore drawn clear of the bin edges, and the table widths are such widths.

Interpolation
-------------

Within a bin the model parameters are linear in 1/W and 1/L. Each quantity is divided by its leading geometry (W/L for id, gm and gmb, W/L\ :sup:`2` for gds, W L for the capacitances), and the logarithm of the rest is interpolated linearly over 1/W, 1/L, VSB, VDS and VGS. vth is interpolated linearly without a logarithm. Where a neighbouring table value is zero or negative (id at VDS = 0, for example) the quantity is interpolated linearly instead. Temperature is not interpolated, so a lookup must name one of the table temperatures.

A point outside the table (below 0.42 um or above 20 um of W, outside the L range, VGS, VDS or VSB outside their ranges) is refused with a message that names the axis and the range.

Use
---

.. code-block:: python

   from wurx import gmid

   nfet = gmid.load("nfet_01v8_lvt", "ss")
   gm = nfet.lookup("gm", w=4.8, l=3.8, vgs=0.32, vds=0.3, vsb=0.0, temp=-40)
   ratio = nfet.lookup("gm_id", w=4.8, l=3.8, vgs=0.32, vds=0.3, temp=-40)
   vgs, current = nfet.invert(20.0, w=4.8, l=3.8, vds=0.3, temp=-40)

Every value is per finger, so the finger count of a device is its current divided by the current per finger. ``invert`` returns the VGS on the strong-inversion side of the peak of gm/ID, where gm/ID falls to the value asked for, and the current per finger there.

Accuracy
--------

tests/test_gmid.py compares lookups with separate ngspice operating points of one nfet and one pfet (tests/cases/gmid_op.sp) at points whose W, L, VGS, VDS and VSB all lie between table points, and holds each quantity within 2 %. In saturation in weak and moderate inversion at tt, and at ff and 85 C between a bin's outer table points and its edges, every quantity agrees within 2 % but cgd of the nfet at the latter point. The cases that miss the 2 % are kept as listed misses (expected failures), with these errors from ``pytest tests/test_gmid.py --runxfail`` on the tables of 2026-12-25:

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Point
     - Quantity
     - Error
   * - near the edges, ff, 85 C
     - nfet cgd (2.7 aF at L = 0.49 um)
     - +6.9 %
   * - strong inversion, VGS = 0.905 V
     - nfet gm
     - -2.0 %
   * - short, nfet 0.6/0.3 um, pfet 0.9/0.42 um
     - nfet id, gm, gds, gmb and cgd, pfet cgd
     - -2.9, -3.5, +4.8, -4.0 and -31 %, +3.9 %
   * - long, L = 13 um
     - nfet gds and cgd, pfet gds
     - +2.8 and +2.1 %, +4.1 %
   * - triode, VDS = 75 mV
     - nfet id, gm, gds and gmb, pfet id, gm, gmb and cgs
     - -2.9 to -6.6 %

The off-state leakage of a pfet at ff, 85 C and 1.3 V is held against a separate run (tests/cases/pfet_leakage.sp), which reads the current at the source, because the gmin conductance of the drain junction adds about 0.13 nA at the drain. At W = 4 and 0.8 um, L = 0.35 and 1 um, the lookup agrees within 2 %. At W = 1 um, a bin edge, the table gives 4.75 nA/um from the upper bin and the run 5.11 nA/um from the lower one, for the reason given under Model bins, and that case is a listed miss. The tables give 290 nA/um at W = 1.1 um and L = 0.35 um and 3.9 nA/um at L = 1.05 um at ff, and 590 and 12.8 nA/um at fs, in line with the design review's figures for R5.

The same gmin conductance of 1e-10 S across every reverse-biased junction of a bench adds about 0.1 nA per junction per volt to a supply current that ngspice reports.

Plot
----

.. figure:: gmid_tt_27C.png

   gm/ID against current density of both devices at W = 4.8 um, tt, 27 C and 0.6 V across the device, for six lengths. Written by ``wurx tables`` (``wurx.gmid.plot``) into build/gmid/ and copied here.

Build time
----------

``wurx tables`` took 7 min 19 s on eight cores for the ten tables, five ngspice processes of 430 to 434 s each while other simulations shared the machine, and wrote 2.0 GB. Each quantity is stored as four byte planes of its float32 values in a compressed archive, because the interleaved floats compress by only a sixth and the tables would otherwise take 3.6 GB.
