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
core, from ``signoff run signoff/crossed.toml``. The function bench covers the
summing stages, fan-out and references together (every code and the
+-40 uA jumps), the margin bench the comparators and resets at 0.25 uA of
overdrive, the zin bench the summing stages and the stability bench every
feedback loop.

=============  ==============  ============  ==========  =============  =============
corner         function        reset order   zin         stability      result
               (wrong codes)   (early)       (Ohm)       (deg)
=============  ==============  ============  ==========  =============  =============
ff_hot_low     2               0             78.6        53.5           fails function
ss_hot         2               0             79.9        53.5           fails function
sf_cold        0               0             42.6        53.6           passes
fs_cold        2               0             52.5        57.4           fails function
ss_rc_low      0               0             42.8        55.5           passes
ff_rc_high     0               0             71.9        53.5           passes
=============  ==============  ============  ==========  =============  =============

Every failure is the first cycle after a +-40 uA jump of the function
staircase. At these three crossings the diode-connected fan-out input sits
near 1.0 V and leaves the folded cascode 0.10 to 0.17 V, so the fold node
recovers slowly from the 80 uA step (design notes, entry 26). The row
function_hot_low of signoff/crossed.toml keeps these three cases and stands
in signoff/pending. The other three crossings form the row function_cold,
which is met.

3. Before this step
===================

The first cut was run once at the same crossings on its schematic
(``signoff sim signoff/crossed.toml BENCH`` for zin, stability, function and
margin, before the crossings became rows). It failed the function staircase
at ff_hot_low and ss_hot with 2 wrong codes each, in the same cycles, passed
zin (86.8 Ohm worst, at ff_hot_low) and stability (52.6 degrees worst, at
ff_rc_high), and left the booster output only 0.14 V under vdd at fs_cold,
which the resized booster now raises to 0.20 V.
