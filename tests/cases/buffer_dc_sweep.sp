* Buffer sweep of known gain and saturation margins

* The sweep is a plot of the input sweep, both outputs and the drain-source
* and saturation voltages of every buffer device. Device figures exist only
* on transistors, so the plot is loaded from a file instead of simulated.

* one element and one analysis, since batch mode fails a deck that runs none
vkeep keep 0 0
rkeep keep 0 1k

.control
set num_threads=1
op
load sweep.raw
* measure
.endc
.end
