# test case: a truncated wiring file
z_pf       = 1.09000
ota_out_pf = = 0.02
