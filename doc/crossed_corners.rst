==============================
valley-flash crossed corners
==============================

1. Corners
==========

The three locked corners move process, supply and temperature together.
The specification's ranges also allow them to cross, so six more corners are
run on the short benches of every block. They are the corners of
signoff/crossed.toml, which CI runs whole, each with vmid at half the
supply.

=============  =======  ======  =======  ==================
corner         process  vdd     temp     resistors and caps
=============  =======  ======  =======  ==================
ff_hot_low     ff       1.62 V  125 C    typical
ss_hot         ss       1.62 V  125 C    typical
sf_cold        sf       1.62 V  -40 C    typical
fs_cold        fs       1.62 V  -40 C    typical
ss_rc_low      ss       1.62 V  -40 C    low
ff_rc_high     ff       1.98 V  125 C    high
=============  =======  ======  =======  ==================

2. Results
==========

The table below gives each bench's figure at each crossing on the extracted
core, from ``signoff run signoff/crossed.toml`` in the whole .ci/run on a
fresh clone of commit e0d5bca (3.6/0.36 um fan-out devices, both trims
re-set), but for stability, which comes from ``signoff sim
signoff/crossed.toml stability`` on commit f58c11c, whose block schematics
write each multi-finger device as its drawn fingers. The function
bench covers the summing stages, fan-out and references together (every code
and the +-40 uA jumps), the margin bench the comparators and resets at
0.25 uA of overdrive, the zin bench the summing stages and the stability
bench every feedback loop. The last column gives the folded cascode's
source-drain voltage at the function bench's operating point, from the run on
commit 7789fa3 (the same fan-out before the trims).

=============  ==============  ============  ==========  =============  ===============
corner         function        reset order   zin         stability      folded cascode
               (wrong codes)   (early)       (Ohm)       (deg)          (V)
=============  ==============  ============  ==========  =============  ===============
ff_hot_low     0               0             72.3        54.2           0.280
ss_hot         0               0             76.6        54.3           0.301
sf_cold        0               0             40.5        54.2           0.349
fs_cold        0               0             45.6        60.2           0.233
ss_rc_low      0               0             41.2        57.0           0.361
ff_rc_high     0               0             68.6        53.6           0.534
=============  ==============  ============  ==========  =============  ===============

Every crossing passes. With the earlier fan-out devices (1.26/0.36 um) the
input node sat near 1.0 V and left the folded cascode 0.10 to 0.17 V at
ff_hot_low, ss_hot and fs_cold, and the first cycle after a +-40 uA jump of
the function staircase read 2 wrong codes at each (design notes, entries 26
and 48). Those three crossings then stood in a row of their own,
function_hot_low, beside function_cold for the other three, and one row,
function, now holds all six.

3. Before this step
===================

The first cut was run once at the same crossings on its schematic
(``signoff sim signoff/crossed.toml BENCH`` for zin, stability, function and
margin, before the crossings became rows). It failed the function staircase
at ff_hot_low and ss_hot with 2 wrong codes each, in the same cycles, passed
zin (86.8 Ohm worst, at ff_hot_low) and stability (52.6 degrees worst, at
ff_rc_high), and left the booster output only 0.14 V under vdd at fs_cold,
which the resized booster now raises to 0.20 V.
