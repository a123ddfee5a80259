Design notes
============

Each failure met while the design was built, with its cause and the fix.

Bootstrapped switch
-------------------

The kit's p-well to deep n-well diode stopped ngspice
   Placing ``diode_pw2dn`` under the isolated switch stopped the transient with
   "timestep too small" at the first track edge. The diode is left out of the
   block, and its junction is carried as an estimated 40 fF from the switch's
   p-well to vdd in ``spice/bentis_wires.spice`` (10 fF for the turn-off guard's
   well).

The bootstrap capacitor drained into the falling gate
   The lift node was pulled back up only through a weak pfet, so the lift
   device stayed on at the end of track and emptied the capacitor into the
   gate (top plate down to 1.2 V). A pfet (``xclear``) now pulls the lift node
   up as soon as trk falls.

The lift starter was overstressed as track began
   With its source on the bottom plate, which dips to -0.3 V, the starter saw
   2.1 V. A second device (``xstart``) ties the bottom plate to the input as
   track starts.

trkb pulled the gate below vss
   trkb falling coupled through the turn-off device and took the gate to
   -0.15 V. A 2 um by 2 um MIM capacitor (``xcancel``) from the stack node to
   trk cancels that charge.

Open: short overstress at the fast corner
   At ff and 1.98 V one device sees 2.15 V, 0.17 V over the supply, for 10 to
   30 ps at each clock edge, because the bottom plate and the lift node dip
   below vss while trk and trkb cross. Staging trkb against trk in the clock
   drivers is the fix to try. This is listed in ``signoff/pending``.

Clock generator
---------------

A channel tracked before reset was taken
   After power-up the run flip-flop's state is arbitrary until the first
   falling edge, and in the first simulation channel 1 tracked for one half
   period while rst_n was still low. rst_n now enters the select gates
   directly, so both channels hold from power-up.

Testbenches
-----------

The SAR load's transmission gate did not conduct mid-range at 1.62 V
   A core-device transmission gate has both devices near or below threshold
   between 0.8 and 1.0 V at 1.62 V and -40 C. The SAR load now uses
   thick-oxide nfets driven to 3.3 V, which stand for the SAR's own boosted
   switches.

The budget session took 58 s
   A 10 ps maximum step made the 304 ns session take 58 s at the typical
   corner. Without it the session takes 20 s, with breakpoints still placed
   at every source edge.
