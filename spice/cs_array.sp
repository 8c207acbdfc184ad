* cs_array: current sources and cascodes of the nineteen cells, 16 x 4 quarter slots in a ring of dummies
.subckt cs_array vbn vcasn vss i_t1 i_t2 i_t3 i_t4 i_t5 i_t6 i_t7 i_t8 i_t9 i_t10 i_t11 i_t12 i_t13 i_t14 i_t15 i_b3 i_b2 i_b1 i_b0

* slot map, column 0 at the left and row 3 at the top, as in tools/array_plan.py
*   t9   t14    t4    t6    t1   t10   t13    b3    t8    t3   t11    t7   t15    t5   t12    t2
*   t2   t12    t5   t15    t7   t11    t3    t8 b1b0d   t13   t10    t1    t6    t4   t14    t9
*   t9   t14    t4    t6    t1   t10   t13    b2    t8    t3   t11    t7   t15    t5   t12    t2
*   t2   t12    t5   t15    t7   t11    t3    t8    b3   t13   t10    t1    t6    t4   t14    t9

* a quarter is an 18 x 2.2 um source under an 18 x 0.5 um cascode on the same diffusion

* t1: column 4 rows 1 and 3, column 11 rows 0 and 2
Xcs_t1_c4r1 s_t1_c4r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 0.83 % sigma per lsb of area at 0.2 v vdsat
Xcas_t1_c4r1 i_t1 vcasn s_t1_c4r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ vdsat 0.14 v, drain held at 0.35 v
Xcs_t1_c4r3 s_t1_c4r3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t1_c4r3 i_t1 vcasn s_t1_c4r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t1_c11r0 s_t1_c11r0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t1_c11r0 i_t1 vcasn s_t1_c11r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t1_c11r2 s_t1_c11r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t1_c11r2 i_t1 vcasn s_t1_c11r2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* t2: column 0 rows 0 and 2, column 15 rows 1 and 3
Xcs_t2_c0r0 s_t2_c0r0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t2_c0r0 i_t2 vcasn s_t2_c0r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t2_c0r2 s_t2_c0r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t2_c0r2 i_t2 vcasn s_t2_c0r2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t2_c15r1 s_t2_c15r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t2_c15r1 i_t2 vcasn s_t2_c15r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t2_c15r3 s_t2_c15r3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t2_c15r3 i_t2 vcasn s_t2_c15r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* t3: column 6 rows 0 and 2, column 9 rows 1 and 3
Xcs_t3_c6r0 s_t3_c6r0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t3_c6r0 i_t3 vcasn s_t3_c6r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t3_c6r2 s_t3_c6r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t3_c6r2 i_t3 vcasn s_t3_c6r2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t3_c9r1 s_t3_c9r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t3_c9r1 i_t3 vcasn s_t3_c9r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t3_c9r3 s_t3_c9r3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t3_c9r3 i_t3 vcasn s_t3_c9r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* t4: column 2 rows 1 and 3, column 13 rows 0 and 2
Xcs_t4_c2r1 s_t4_c2r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t4_c2r1 i_t4 vcasn s_t4_c2r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t4_c2r3 s_t4_c2r3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t4_c2r3 i_t4 vcasn s_t4_c2r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t4_c13r0 s_t4_c13r0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t4_c13r0 i_t4 vcasn s_t4_c13r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t4_c13r2 s_t4_c13r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t4_c13r2 i_t4 vcasn s_t4_c13r2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* t5: column 2 rows 0 and 2, column 13 rows 1 and 3
Xcs_t5_c2r0 s_t5_c2r0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t5_c2r0 i_t5 vcasn s_t5_c2r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t5_c2r2 s_t5_c2r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t5_c2r2 i_t5 vcasn s_t5_c2r2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t5_c13r1 s_t5_c13r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t5_c13r1 i_t5 vcasn s_t5_c13r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t5_c13r3 s_t5_c13r3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t5_c13r3 i_t5 vcasn s_t5_c13r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* t6: column 3 rows 1 and 3, column 12 rows 0 and 2
Xcs_t6_c3r1 s_t6_c3r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t6_c3r1 i_t6 vcasn s_t6_c3r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t6_c3r3 s_t6_c3r3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t6_c3r3 i_t6 vcasn s_t6_c3r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t6_c12r0 s_t6_c12r0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t6_c12r0 i_t6 vcasn s_t6_c12r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t6_c12r2 s_t6_c12r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t6_c12r2 i_t6 vcasn s_t6_c12r2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* t7: column 4 rows 0 and 2, column 11 rows 1 and 3
Xcs_t7_c4r0 s_t7_c4r0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t7_c4r0 i_t7 vcasn s_t7_c4r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t7_c4r2 s_t7_c4r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t7_c4r2 i_t7 vcasn s_t7_c4r2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t7_c11r1 s_t7_c11r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t7_c11r1 i_t7 vcasn s_t7_c11r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t7_c11r3 s_t7_c11r3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t7_c11r3 i_t7 vcasn s_t7_c11r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* t8: column 7 rows 0 and 2, column 8 rows 1 and 3
Xcs_t8_c7r0 s_t8_c7r0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t8_c7r0 i_t8 vcasn s_t8_c7r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t8_c7r2 s_t8_c7r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t8_c7r2 i_t8 vcasn s_t8_c7r2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t8_c8r1 s_t8_c8r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t8_c8r1 i_t8 vcasn s_t8_c8r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t8_c8r3 s_t8_c8r3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t8_c8r3 i_t8 vcasn s_t8_c8r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* t9: column 0 rows 1 and 3, column 15 rows 0 and 2
Xcs_t9_c0r1 s_t9_c0r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t9_c0r1 i_t9 vcasn s_t9_c0r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t9_c0r3 s_t9_c0r3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t9_c0r3 i_t9 vcasn s_t9_c0r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t9_c15r0 s_t9_c15r0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t9_c15r0 i_t9 vcasn s_t9_c15r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t9_c15r2 s_t9_c15r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t9_c15r2 i_t9 vcasn s_t9_c15r2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* t10: column 5 rows 1 and 3, column 10 rows 0 and 2
Xcs_t10_c5r1 s_t10_c5r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t10_c5r1 i_t10 vcasn s_t10_c5r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t10_c5r3 s_t10_c5r3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t10_c5r3 i_t10 vcasn s_t10_c5r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t10_c10r0 s_t10_c10r0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t10_c10r0 i_t10 vcasn s_t10_c10r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t10_c10r2 s_t10_c10r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t10_c10r2 i_t10 vcasn s_t10_c10r2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* t11: column 5 rows 0 and 2, column 10 rows 1 and 3
Xcs_t11_c5r0 s_t11_c5r0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t11_c5r0 i_t11 vcasn s_t11_c5r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t11_c5r2 s_t11_c5r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t11_c5r2 i_t11 vcasn s_t11_c5r2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t11_c10r1 s_t11_c10r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t11_c10r1 i_t11 vcasn s_t11_c10r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t11_c10r3 s_t11_c10r3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t11_c10r3 i_t11 vcasn s_t11_c10r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* t12: column 1 rows 0 and 2, column 14 rows 1 and 3
Xcs_t12_c1r0 s_t12_c1r0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t12_c1r0 i_t12 vcasn s_t12_c1r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t12_c1r2 s_t12_c1r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t12_c1r2 i_t12 vcasn s_t12_c1r2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t12_c14r1 s_t12_c14r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t12_c14r1 i_t12 vcasn s_t12_c14r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t12_c14r3 s_t12_c14r3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t12_c14r3 i_t12 vcasn s_t12_c14r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* t13: column 6 rows 1 and 3, column 9 rows 0 and 2
Xcs_t13_c6r1 s_t13_c6r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t13_c6r1 i_t13 vcasn s_t13_c6r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t13_c6r3 s_t13_c6r3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t13_c6r3 i_t13 vcasn s_t13_c6r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t13_c9r0 s_t13_c9r0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t13_c9r0 i_t13 vcasn s_t13_c9r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t13_c9r2 s_t13_c9r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t13_c9r2 i_t13 vcasn s_t13_c9r2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* t14: column 1 rows 1 and 3, column 14 rows 0 and 2
Xcs_t14_c1r1 s_t14_c1r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t14_c1r1 i_t14 vcasn s_t14_c1r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t14_c1r3 s_t14_c1r3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t14_c1r3 i_t14 vcasn s_t14_c1r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t14_c14r0 s_t14_c14r0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t14_c14r0 i_t14 vcasn s_t14_c14r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t14_c14r2 s_t14_c14r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t14_c14r2 i_t14 vcasn s_t14_c14r2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* t15: column 3 rows 0 and 2, column 12 rows 1 and 3
Xcs_t15_c3r0 s_t15_c3r0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t15_c3r0 i_t15 vcasn s_t15_c3r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t15_c3r2 s_t15_c3r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t15_c3r2 i_t15 vcasn s_t15_c3r2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t15_c12r1 s_t15_c12r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t15_c12r1 i_t15 vcasn s_t15_c12r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_t15_c12r3 s_t15_c12r3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_t15_c12r3 i_t15 vcasn s_t15_c12r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* b3 on a point-symmetric pair of the centre columns
Xcs_b3_c7r3 s_b3_c7r3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_b3_c7r3 i_b3 vcasn s_b3_c7r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcs_b3_c8r0 s_b3_c8r0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_b3_c8r0 i_b3 vcasn s_b3_c8r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* b2 at column 7 row 1, opposite the split slot
Xcs_b2_c7r1 s_b2_c7r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xcas_b2_c7r1 i_b2 vcasn s_b2_c7r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* b1, b0 and a dummy share the split slot at column 8 row 2, on one pair of gates
Xcs_b1_c8r2 s_b1_c8r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=9.05 l=2.2 nf=1 ad=2.624 as=2.624 pd=18.68 ps=18.68 $ half a quarter and 0.5 % more, for its narrow-width loss at l = 2.2 um
Xcas_b1_c8r2 i_b1 vcasn s_b1_c8r2 vss sky130_fd_pr__nfet_01v8 w=9.05 l=0.5 nf=1 ad=2.624 as=2.624 pd=18.68 ps=18.68
Xcs_b0_c8r2 s_b0_c8r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4.74 l=2.2 nf=1 ad=1.375 as=1.375 pd=10.06 ps=10.06 $ a quarter of a quarter and 5.3 % more, for its narrow-width loss
Xcas_b0_c8r2 i_b0 vcasn s_b0_c8r2 vss sky130_fd_pr__nfet_01v8 w=4.74 l=0.5 nf=1 ad=1.375 as=1.375 pd=10.06 ps=10.06
Xcs_dummy_b0_c8r2 s_dummy_b0_c8r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=2.2 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fills the split slot
Xcas_dummy_b0_c8r2 vss vcasn s_dummy_b0_c8r2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drains to vss

* dummy ring, gates and drains on vss: bottom row b0 to b17 and top row t0 to t17 from the left,
* left column l0 to l3 and right column r0 to r3 from the bottom
Xring_cs_b0 s_ring_b0 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b0 vss vss s_ring_b0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b1 s_ring_b1 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b1 vss vss s_ring_b1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b2 s_ring_b2 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b2 vss vss s_ring_b2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b3 s_ring_b3 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b3 vss vss s_ring_b3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b4 s_ring_b4 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b4 vss vss s_ring_b4 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b5 s_ring_b5 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b5 vss vss s_ring_b5 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b6 s_ring_b6 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b6 vss vss s_ring_b6 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b7 s_ring_b7 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b7 vss vss s_ring_b7 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b8 s_ring_b8 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b8 vss vss s_ring_b8 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b9 s_ring_b9 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b9 vss vss s_ring_b9 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b10 s_ring_b10 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b10 vss vss s_ring_b10 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b11 s_ring_b11 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b11 vss vss s_ring_b11 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b12 s_ring_b12 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b12 vss vss s_ring_b12 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b13 s_ring_b13 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b13 vss vss s_ring_b13 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b14 s_ring_b14 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b14 vss vss s_ring_b14 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b15 s_ring_b15 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b15 vss vss s_ring_b15 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b16 s_ring_b16 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b16 vss vss s_ring_b16 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_b17 s_ring_b17 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_b17 vss vss s_ring_b17 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t0 s_ring_t0 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t0 vss vss s_ring_t0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t1 s_ring_t1 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t1 vss vss s_ring_t1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t2 s_ring_t2 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t2 vss vss s_ring_t2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t3 s_ring_t3 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t3 vss vss s_ring_t3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t4 s_ring_t4 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t4 vss vss s_ring_t4 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t5 s_ring_t5 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t5 vss vss s_ring_t5 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t6 s_ring_t6 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t6 vss vss s_ring_t6 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t7 s_ring_t7 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t7 vss vss s_ring_t7 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t8 s_ring_t8 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t8 vss vss s_ring_t8 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t9 s_ring_t9 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t9 vss vss s_ring_t9 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t10 s_ring_t10 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t10 vss vss s_ring_t10 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t11 s_ring_t11 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t11 vss vss s_ring_t11 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t12 s_ring_t12 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t12 vss vss s_ring_t12 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t13 s_ring_t13 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t13 vss vss s_ring_t13 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t14 s_ring_t14 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t14 vss vss s_ring_t14 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t15 s_ring_t15 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t15 vss vss s_ring_t15 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t16 s_ring_t16 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t16 vss vss s_ring_t16 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_t17 s_ring_t17 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_t17 vss vss s_ring_t17 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_l0 s_ring_l0 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_l0 vss vss s_ring_l0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_l1 s_ring_l1 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_l1 vss vss s_ring_l1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_l2 s_ring_l2 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_l2 vss vss s_ring_l2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_l3 s_ring_l3 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_l3 vss vss s_ring_l3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_r0 s_ring_r0 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_r0 vss vss s_ring_r0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_r1 s_ring_r1 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_r1 vss vss s_ring_r1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_r2 s_ring_r2 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_r2 vss vss s_ring_r2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cs_r3 s_ring_r3 vss vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xring_cas_r3 vss vss s_ring_r3 vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

.ends
