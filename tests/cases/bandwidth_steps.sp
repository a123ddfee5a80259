* Track steps of known time constant

* time constant and step size of each channel
.param tau0=100p tau1=80p step0=10m step1=10m

* hold0 rises at 120 ns and hold1 falls at 150 ns, each along a straight
* ramp that passes 63.21 % of its step one time constant after the source
* edge's midpoint, 10 ps after the step starts
vhold0p hold0p 0 pwl(0 0.45 120.01n 0.45 {120.01n+tau0/0.6321} {0.45+step0/2})
vhold0n hold0n 0 pwl(0 0.45 120.01n 0.45 {120.01n+tau0/0.6321} {0.45-step0/2})
vhold1p hold1p 0 pwl(0 {0.45+step1/2} 150.01n {0.45+step1/2} {150.01n+tau1/0.6321} 0.45)
vhold1n hold1n 0 pwl(0 {0.45-step1/2} 150.01n {0.45-step1/2} {150.01n+tau1/0.6321} 0.45)

.control
set num_threads=1
tran 0.1n 161n 100n 20p
* measure
.endc
.end
