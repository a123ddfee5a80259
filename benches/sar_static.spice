* SAR loads held acquiring

vacq acquire 0 3.3
vres reset 0 0
vresp residuep 0 0.70
vresn residuen 0 1.20
xsar0p out0p 0 acquire reset residuep bentis_sar_load
xsar0n out0n 0 acquire reset residuen bentis_sar_load
xsar1p out1p 0 acquire reset residuep bentis_sar_load
xsar1n out1n 0 acquire reset residuen bentis_sar_load
