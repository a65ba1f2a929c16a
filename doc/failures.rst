Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures come from
schematic runs of the named bench, through ``signoff sim`` at the corner given.

Filter phase split against the tuning NMOS's gate drive
-------------------------------------------------------

The first filter fed each NMOS gate through a 3.6 kohm rppd, as planned. In an .ac run of the
filter into equal 60 fF loads (W = 40 um, tt) the split was 82.6 degrees at Vtune = 0 and 6 GHz,
and 1 to 2.3 degrees short of 90 at the balance points. The cause is the gate's overlap and
channel capacitance, which with a floating gate forms a bridge Cp across each tuning resistor.
In the I branch that bridge is in the series element, in the Q branch in the shunt element, and
Q/I becomes sRC/(1 + sRCp), a lag of Cp/C at balance.

With the gates tied straight to vtune the small-signal split was within 1.1 degrees, and a
4 fF bridge capacitor from lo to ip (matched from qp to cm) brought it within 0.7 degrees at
every corner. A transient at the nominal LO then showed −3.7 degrees at tt, 4 GHz, against
−0.05 degrees at a tenth of the LO amplitude. At the lock point the NMOS is in weak inversion,
and in the I branch its source sits on the LO node, so the LO itself modulates the conductance.

The fix keeps the floating gates, which remove that modulation (−4.3 and −4.4 degrees at a
tenth and at the full LO), and cancels their bridge by making the I branch's shunt capacitor
44 fF larger than the Q branch's series capacitor. The ``ppf`` bench then gives −1.0 to +0.9
degrees at the balance points at every corner, and a transient at tt, 4 GHz gives −0.25
degrees at the full LO.

Buffer swing at 6 GHz
---------------------

A single CML stage of 3 mA with 280 ohm loads gave 255 mVpp at 6 GHz, ss_hot, into the mixer
load, against 300 mVpp. The filter delivers only about 140 mVpp there, and the stage's gain
is set by its output pole with about 100 fF of load. The buffer is now two stages, a lightly
loaded first stage of 1.5 mA and the 3 mA output stage, dc coupled. This costs 1.5 mA a buffer
more than the plan's budget of 3 mA, within the specification's power limit.
