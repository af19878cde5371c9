# test case: the wiring step's file from the netlists of this folder, 24 MiM units
# the size step's z wiring beside C, the mean of the stages, and the OTA's own
z_pf       = 1.09000
ota_out_pf = 0.02800
# mso3_cap's share of z_pf, which grows with the MiM count
z_cap_pf   = 1.06000
# v and w, the means of the stages, each with every cell on the node
v_pf       = 0.07133
w_pf       = 0.10550

# design choices of the extracted cells
[choices]
buffer_cc_side_um        = 8.0
buffer_degeneration_units = 3
buffer_output_fingers    = 6
buffer_pair_fingers      = 12
buffer_pair_l            = 1.0
buffer_tail_fingers      = 12
cap_unit_um              = 12.0
cap_units                = 24
ota_degeneration_units   = 3
ota_mirror_fingers       = 6
ota_pair_fingers         = 16
ota_pair_l               = 0.5
ota_ref_fingers          = 2
ota_tail_fingers         = 6
r1a_units                = 6
r1b_units                = 6
r2_units                 = 8
vcm_fraction             = 0.52

[stage1]
z_pf = 1.14800    # mso3_cap z1 to ground 400.0 fF, mso3_cap z1 to the other phases 690.0 fF, mso3_ota out and inn 28.0 fF, mso3_buf z 30.0 fF
v_pf = 0.07100    # mso3_res v1 31.0 fF, mso3_buf v 40.0 fF
w_pf = 0.10550    # mso3_res w1 5.5 fF, mso3_buf w 85.0 fF, mso3_ota inp 15.0 fF
m_pf = 0.02000    # mso3_res m1 20.0 fF

[stage2]
z_pf = 1.07800    # mso3_cap z2 to ground 390.0 fF, mso3_cap z2 to the other phases 630.0 fF, mso3_ota out and inn 28.0 fF, mso3_buf z 30.0 fF
v_pf = 0.07100    # mso3_res v2 31.0 fF, mso3_buf v 40.0 fF
w_pf = 0.10500    # mso3_res w2 5.0 fF, mso3_buf w 85.0 fF, mso3_ota inp 15.0 fF
m_pf = 0.02500    # mso3_res m2 25.0 fF

[stage3]
z_pf = 1.12800    # mso3_cap z3 to ground 410.0 fF, mso3_cap z3 to the other phases 660.0 fF, mso3_ota out and inn 28.0 fF, mso3_buf z 30.0 fF
v_pf = 0.07200    # mso3_res v3 32.0 fF, mso3_buf v 40.0 fF
w_pf = 0.10600    # mso3_res w3 6.0 fF, mso3_buf w 85.0 fF, mso3_ota inp 15.0 fF
m_pf = 0.03000    # mso3_res m3 30.0 fF

[ota_inner]
d1_pf = 0.03100
s1_pf = 0.03100
s2_pf = 0.02100

[buffer_inner]
xa_pf = 0.08000
xb_pf = 0.06600
cm_pf = 0.02200
s1a_pf = 0.10000
s1b_pf = 0.09000
s2a_pf = 0.10000
s2b_pf = 0.08600
