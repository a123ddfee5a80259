* SAR loads in operation

* SAR k closes its switch 1 ns after its channel samples, once the aperture
* has passed, and opens it 10.3 ns after the sampling edge, the sequencer's
* clock-to-output included. The residue switch closes 1 ns after the opening
* and opens 0.5 ns before the next acquisition. Channel 0 samples first on the
* clock falling at 40.025 ns.
vacq0 acquire0 0 pulse(0 3.3 41n 50p 50p 9.25n 20n)
vacq1 acquire1 0 pulse(0 3.3 51n 50p 50p 9.25n 20n)
vres0 reset0 0 pulse(0 3.3 51.3n 50p 50p 9.15n 20n)
vres1 reset1 0 pulse(0 3.3 41.3n 50p 50p 9.15n 20n)
vresp residuep 0 0.70
vresn residuen 0 1.20
xsar0p out0p 0 acquire0 reset0 residuep bentis_sar_load
xsar0n out0n 0 acquire0 reset0 residuen bentis_sar_load
xsar1p out1p 0 acquire1 reset1 residuep bentis_sar_load
xsar1n out1n 0 acquire1 reset1 residuen bentis_sar_load
