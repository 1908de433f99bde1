* adder56 bench, sh: written by `python -m ubmorph.study.adder deck sh`, not to be edited
* each adder with its inputs through two kit inv_1 and four kit inv_1 on each output, and its own
* supplies for the adder, the input buffers and the loads; 57 input states hold the 56 ordered
* transitions between the 8 input states once
.param period = 2.5e-09
.param slope = 2e-11
Va_src a_src 0 PWL(0 {0*vdd} 1.75e-08 {0*vdd} 1.752e-08 {1*vdd} 2e-08 {1*vdd} 2.002e-08 {0*vdd} 2.25e-08 {0*vdd} 2.252e-08 {1*vdd} 2.5e-08 {1*vdd} 2.502e-08 {0*vdd} 2.75e-08 {0*vdd} 2.752e-08 {1*vdd} 3e-08 {1*vdd} 3.002e-08 {0*vdd} 3.25e-08 {0*vdd} 3.252e-08 {1*vdd} 3.5e-08 {1*vdd} 3.502e-08 {0*vdd} 4.75e-08 {0*vdd} 4.752e-08 {1*vdd} 5e-08 {1*vdd} 5.002e-08 {0*vdd} 5.25e-08 {0*vdd} 5.252e-08 {1*vdd} 5.5e-08 {1*vdd} 5.502e-08 {0*vdd} 5.75e-08 {0*vdd} 5.752e-08 {1*vdd} 6e-08 {1*vdd} 6.002e-08 {0*vdd} 6.25e-08 {0*vdd} 6.252e-08 {1*vdd} 6.5e-08 {1*vdd} 6.502e-08 {0*vdd} 7.25e-08 {0*vdd} 7.252e-08 {1*vdd} 7.5e-08 {1*vdd} 7.502e-08 {0*vdd} 7.75e-08 {0*vdd} 7.752e-08 {1*vdd} 8e-08 {1*vdd} 8.002e-08 {0*vdd} 8.25e-08 {0*vdd} 8.252e-08 {1*vdd} 8.5e-08 {1*vdd} 8.502e-08 {0*vdd} 8.75e-08 {0*vdd} 8.752e-08 {1*vdd} 9e-08 {1*vdd} 9.002e-08 {0*vdd} 9.25e-08 {0*vdd} 9.252e-08 {1*vdd} 9.5e-08 {1*vdd} 9.502e-08 {0*vdd} 9.75e-08 {0*vdd} 9.752e-08 {1*vdd} 1e-07 {1*vdd} 1.0002e-07 {0*vdd} 1.025e-07 {0*vdd} 1.0252e-07 {1*vdd} 1.05e-07 {1*vdd} 1.0502e-07 {0*vdd} 1.075e-07 {0*vdd} 1.0752e-07 {1*vdd} 1.4e-07 {1*vdd} 1.4002e-07 {0*vdd})
Vb_src b_src 0 PWL(0 {0*vdd} 7.5e-09 {0*vdd} 7.52e-09 {1*vdd} 1e-08 {1*vdd} 1.002e-08 {0*vdd} 1.25e-08 {0*vdd} 1.252e-08 {1*vdd} 1.5e-08 {1*vdd} 1.502e-08 {0*vdd} 2.75e-08 {0*vdd} 2.752e-08 {1*vdd} 3e-08 {1*vdd} 3.002e-08 {0*vdd} 3.25e-08 {0*vdd} 3.252e-08 {1*vdd} 3.5e-08 {1*vdd} 3.502e-08 {0*vdd} 3.75e-08 {0*vdd} 3.752e-08 {1*vdd} 4e-08 {1*vdd} 4.002e-08 {0*vdd} 4.25e-08 {0*vdd} 4.252e-08 {1*vdd} 4.5e-08 {1*vdd} 4.502e-08 {0*vdd} 5.75e-08 {0*vdd} 5.752e-08 {1*vdd} 6e-08 {1*vdd} 6.002e-08 {0*vdd} 6.25e-08 {0*vdd} 6.252e-08 {1*vdd} 7.25e-08 {1*vdd} 7.252e-08 {0*vdd} 7.5e-08 {0*vdd} 7.502e-08 {1*vdd} 7.75e-08 {1*vdd} 7.752e-08 {0*vdd} 8e-08 {0*vdd} 8.002e-08 {1*vdd} 9.25e-08 {1*vdd} 9.252e-08 {0*vdd} 9.5e-08 {0*vdd} 9.502e-08 {1*vdd} 9.75e-08 {1*vdd} 9.752e-08 {0*vdd} 1e-07 {0*vdd} 1.0002e-07 {1*vdd} 1.1e-07 {1*vdd} 1.1002e-07 {0*vdd} 1.175e-07 {0*vdd} 1.1752e-07 {1*vdd} 1.2e-07 {1*vdd} 1.2002e-07 {0*vdd} 1.225e-07 {0*vdd} 1.2252e-07 {1*vdd} 1.25e-07 {1*vdd} 1.2502e-07 {0*vdd} 1.275e-07 {0*vdd} 1.2752e-07 {1*vdd} 1.3e-07 {1*vdd} 1.3002e-07 {0*vdd} 1.325e-07 {0*vdd} 1.3252e-07 {1*vdd} 1.4e-07 {1*vdd} 1.4002e-07 {0*vdd})
Vcin_src cin_src 0 PWL(0 {0*vdd} 2.5e-09 {0*vdd} 2.52e-09 {1*vdd} 5e-09 {1*vdd} 5.02e-09 {0*vdd} 1.25e-08 {0*vdd} 1.252e-08 {1*vdd} 1.5e-08 {1*vdd} 1.502e-08 {0*vdd} 2.25e-08 {0*vdd} 2.252e-08 {1*vdd} 2.5e-08 {1*vdd} 2.502e-08 {0*vdd} 3.25e-08 {0*vdd} 3.252e-08 {1*vdd} 3.75e-08 {1*vdd} 3.752e-08 {0*vdd} 4e-08 {0*vdd} 4.002e-08 {1*vdd} 4.75e-08 {1*vdd} 4.752e-08 {0*vdd} 5e-08 {0*vdd} 5.002e-08 {1*vdd} 5.75e-08 {1*vdd} 5.752e-08 {0*vdd} 6e-08 {0*vdd} 6.002e-08 {1*vdd} 6.5e-08 {1*vdd} 6.502e-08 {0*vdd} 6.75e-08 {0*vdd} 6.752e-08 {1*vdd} 7e-08 {1*vdd} 7.002e-08 {0*vdd} 7.75e-08 {0*vdd} 7.752e-08 {1*vdd} 8e-08 {1*vdd} 8.002e-08 {0*vdd} 8.75e-08 {0*vdd} 8.752e-08 {1*vdd} 9.25e-08 {1*vdd} 9.252e-08 {0*vdd} 9.5e-08 {0*vdd} 9.502e-08 {1*vdd} 1.025e-07 {1*vdd} 1.0252e-07 {0*vdd} 1.05e-07 {0*vdd} 1.0502e-07 {1*vdd} 1.1e-07 {1*vdd} 1.1002e-07 {0*vdd} 1.125e-07 {0*vdd} 1.1252e-07 {1*vdd} 1.15e-07 {1*vdd} 1.1502e-07 {0*vdd} 1.225e-07 {0*vdd} 1.2252e-07 {1*vdd} 1.275e-07 {1*vdd} 1.2752e-07 {0*vdd} 1.3e-07 {0*vdd} 1.3002e-07 {1*vdd} 1.35e-07 {1*vdd} 1.3502e-07 {0*vdd} 1.375e-07 {0*vdd} 1.3752e-07 {1*vdd} 1.4e-07 {1*vdd} 1.4002e-07 {0*vdd})
Vdut_cx vdut_cx 0 {vdd}
Vbuf_cx vbuf_cx 0 {vdd}
Vload_cx vload_cx 0 {vdd}
Xa1_cx a_src 0 0 vbuf_cx vbuf_cx a1_cx sky130_fd_sc_hd__inv_1
Xa2_cx a1_cx 0 0 vbuf_cx vbuf_cx a_cx sky130_fd_sc_hd__inv_1
Xb1_cx b_src 0 0 vbuf_cx vbuf_cx b1_cx sky130_fd_sc_hd__inv_1
Xb2_cx b1_cx 0 0 vbuf_cx vbuf_cx b_cx sky130_fd_sc_hd__inv_1
Xcin1_cx cin_src 0 0 vbuf_cx vbuf_cx cin1_cx sky130_fd_sc_hd__inv_1
Xcin2_cx cin1_cx 0 0 vbuf_cx vbuf_cx cin_cx sky130_fd_sc_hd__inv_1
Xdut_cx a_cx b_cx cin_cx 0 0 vdut_cx vdut_cx sum_cx cout_cx ubm_sh__fa_cx_1
Xsuml0_cx sum_cx 0 0 vload_cx vload_cx suml0_cx sky130_fd_sc_hd__inv_1
Xsuml1_cx sum_cx 0 0 vload_cx vload_cx suml1_cx sky130_fd_sc_hd__inv_1
Xsuml2_cx sum_cx 0 0 vload_cx vload_cx suml2_cx sky130_fd_sc_hd__inv_1
Xsuml3_cx sum_cx 0 0 vload_cx vload_cx suml3_cx sky130_fd_sc_hd__inv_1
Xcoutl0_cx cout_cx 0 0 vload_cx vload_cx coutl0_cx sky130_fd_sc_hd__inv_1
Xcoutl1_cx cout_cx 0 0 vload_cx vload_cx coutl1_cx sky130_fd_sc_hd__inv_1
Xcoutl2_cx cout_cx 0 0 vload_cx vload_cx coutl2_cx sky130_fd_sc_hd__inv_1
Xcoutl3_cx cout_cx 0 0 vload_cx vload_cx coutl3_cx sky130_fd_sc_hd__inv_1
Vdut_fa vdut_fa 0 {vdd}
Vbuf_fa vbuf_fa 0 {vdd}
Vload_fa vload_fa 0 {vdd}
Xa1_fa a_src 0 0 vbuf_fa vbuf_fa a1_fa sky130_fd_sc_hd__inv_1
Xa2_fa a1_fa 0 0 vbuf_fa vbuf_fa a_fa sky130_fd_sc_hd__inv_1
Xb1_fa b_src 0 0 vbuf_fa vbuf_fa b1_fa sky130_fd_sc_hd__inv_1
Xb2_fa b1_fa 0 0 vbuf_fa vbuf_fa b_fa sky130_fd_sc_hd__inv_1
Xcin1_fa cin_src 0 0 vbuf_fa vbuf_fa cin1_fa sky130_fd_sc_hd__inv_1
Xcin2_fa cin1_fa 0 0 vbuf_fa vbuf_fa cin_fa sky130_fd_sc_hd__inv_1
Xdut_fa a_fa b_fa cin_fa 0 0 vdut_fa vdut_fa cout_fa sum_fa sky130_fd_sc_hd__fa_1
Xsuml0_fa sum_fa 0 0 vload_fa vload_fa suml0_fa sky130_fd_sc_hd__inv_1
Xsuml1_fa sum_fa 0 0 vload_fa vload_fa suml1_fa sky130_fd_sc_hd__inv_1
Xsuml2_fa sum_fa 0 0 vload_fa vload_fa suml2_fa sky130_fd_sc_hd__inv_1
Xsuml3_fa sum_fa 0 0 vload_fa vload_fa suml3_fa sky130_fd_sc_hd__inv_1
Xcoutl0_fa cout_fa 0 0 vload_fa vload_fa coutl0_fa sky130_fd_sc_hd__inv_1
Xcoutl1_fa cout_fa 0 0 vload_fa vload_fa coutl1_fa sky130_fd_sc_hd__inv_1
Xcoutl2_fa cout_fa 0 0 vload_fa vload_fa coutl2_fa sky130_fd_sc_hd__inv_1
Xcoutl3_fa cout_fa 0 0 vload_fa vload_fa coutl3_fa sky130_fd_sc_hd__inv_1
.tran 1p 1.425e-07 0 10p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata adder56.txt v(a_cx) v(b_cx) v(cin_cx) v(sum_cx) v(cout_cx) i(vdut_cx) i(vbuf_cx) v(a_fa) v(b_fa) v(cin_fa) v(sum_fa) v(cout_fa) i(vdut_fa) i(vbuf_fa)
rusage all
.endc
.end
