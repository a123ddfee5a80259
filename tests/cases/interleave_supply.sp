* Supply current of known average

.param vdd=1.8 load=3m outside=10m

* load current, steady over the record and larger before and after it
* A square ripple of 1 mA and 20 ns period averages to zero over the record,
* which holds 128 whole periods.
vdd vdd 0 {vdd}
iload vdd 0 pwl(0 {outside} 239.9n {outside} 240n {load} 2800n {load} 2800.1n {outside} 2806n {outside})
iripple vdd 0 pulse(-0.5m 0.5m 240n 0.1n 0.1n 9.9n 20n)

.control
set num_threads=1
save i(vdd) v(vdd)
tran 0.1n 2806n
* measure
.endc
.end
