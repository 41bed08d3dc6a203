* break-before-make sequencing of the switch enables
.subckt nonoverlap cat_en ano_en ret_en cat_o ano_o pu_o park_o ret_o dg_off vdd vss

* Each *_slow node discharges a gate capacitor through a long nfet. The inverter after it
* therefore follows its input up about 14 ns late and down at once. Every switch waits
* on such a stage from each switch it must not overlap, and both steering switches wait
* on exactly one such stage after their own request, so that they conduct equally long.
* M_dum's gate is pulled off (dg_off) one slow stage after a switch is driven, and a switch
* stays driven for one slow stage after dg_off falls, so node D never floats and each
* switch waits one stage at either edge.

* any phase requested
xp_active_b1 active_b1 cat_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high series stack
xp_active_b2 active_b ano_en active_b1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high series stack
xn_active_b1 active_b cat_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xn_active_b2 active_b ano_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum

* any switch or pull-up driven
xp_busy_b1 busy_b1 cat_o vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xp_busy_b2 busy_b2 ano_o busy_b1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xp_busy_b3 busy_b pu_o busy_b2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xn_busy_b1 busy_b cat_o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xn_busy_b2 busy_b ano_o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xn_busy_b3 busy_b pu_o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum

* all quiet for a while
xp_idle_slow idle_slow busy_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fast recharge
xn_idle_slow idle_slow busy_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: about 14 ns at tt
xc_idle_slow vss idle_slow vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 75 fF of gate
xp_idle idle idle_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_idle idle idle_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* return switch
xp_ret_b1 ret_b ret_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel, as an inverter
xp_ret_b2 ret_b active_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel, as an inverter
xp_ret_b3 ret_b idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel, as an inverter
xn_ret_b1 ret_b ret_en ret_b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xn_ret_b2 ret_b1 active_b ret_b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xn_ret_b3 ret_b2 idle vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xp_ret_o ret_o ret_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_ret_o ret_o ret_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* return off for a while
xp_clear_slow clear_slow ret_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fast recharge
xn_clear_slow clear_slow ret_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: about 14 ns at tt
xc_clear_slow vss clear_slow vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 75 fF of gate
xp_clear clear clear_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_clear clear clear_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* cathodic request
xp_cat_req_b1 cat_req_b cat_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel, as an inverter
xp_cat_req_b2 cat_req_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel, as an inverter
xp_cat_req_b3 cat_req_b ano_idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel, as an inverter
xn_cat_req_b1 cat_req_b cat_en cat_req_b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xn_cat_req_b2 cat_req_b1 clear cat_req_b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xn_cat_req_b3 cat_req_b2 ano_idle vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xp_cat_req cat_req cat_req_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_cat_req cat_req cat_req_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* cathodic request held for a while, the twin of pu_ready
xp_cat_ready_slow cat_ready_slow cat_req vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fast recharge
xn_cat_ready_slow cat_ready_slow cat_req vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: about 14 ns at tt
xc_cat_ready_slow vss cat_ready_slow vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 75 fF of gate
xp_cat_ready cat_ready cat_ready_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_cat_ready cat_ready cat_ready_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Cathodic switch, and its hold while M_dum's gate returns. The hold is cleared by the
* anodic enable, because a DC operating point could otherwise latch it on in an anodic phase.
* cat_b = not (cat_en and cat_ready and ano_idle, or cat_o and dg_busy and not ano_en)
xp_cat_b1 cat_b1 cat_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-high stack
xp_cat_b2 cat_b1 cat_ready vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-high stack
xp_cat_b3 cat_b1 ano_idle vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-high stack
xp_cat_b4 cat_b cat_o cat_b1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-high stack
xp_cat_b5 cat_b dg_busy cat_b1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-high stack
xp_cat_b6 cat_b ano_en_b cat_b1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-high stack
xn_cat_b1 cat_b cat_en cat_b2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xn_cat_b2 cat_b2 cat_ready cat_b3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xn_cat_b3 cat_b3 ano_idle vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xn_cat_b4 cat_b cat_o cat_b4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xn_cat_b5 cat_b4 dg_busy cat_b5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xn_cat_b6 cat_b5 ano_en_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xp_cat_o cat_o cat_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_cat_o cat_o cat_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* cathodic off for a while
xp_cat_idle_slow cat_idle_slow cat_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fast recharge
xn_cat_idle_slow cat_idle_slow cat_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: about 14 ns at tt
xc_cat_idle_slow vss cat_idle_slow vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 75 fF of gate
xp_cat_idle cat_idle cat_idle_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_cat_idle cat_idle cat_idle_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Anodic window latch, reset first. An anodic request sets it once the return and
* cathodic switches are off. It holds while ano_en is high and for a short slow stage
* (ano_held, about 2 ns) after the anodic switch opens, so a late glitch on clear or
* cat_idle cannot cut the output in mid-phase, and the fastest part of the mirror gate's
* relaxation still reaches the electrode before the cut opens.
* win_set_b = not (ano_en and clear and cat_idle, or win and (ano_en or ano_held))
xp_win_set_b1 win_set_b1 win vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series with the parallel three
xp_win_set_b2 win_set_b2 ano_en vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 3-high series stack
xp_win_set_b3 win_set_b1 ano_held win_set_b2 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 3-high series stack
xp_win_set_b4 win_set_b ano_en win_set_b1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-high stack
xp_win_set_b5 win_set_b clear win_set_b1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-high stack
xp_win_set_b6 win_set_b cat_idle win_set_b1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-high stack
xn_win_set_b1 win_set_b ano_en win_set_b3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xn_win_set_b2 win_set_b3 clear win_set_b4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xn_win_set_b3 win_set_b4 cat_idle vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xn_win_set_b4 win_set_b win win_set_b5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the latch, 2-high stack
xn_win_set_b5 win_set_b5 ano_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high stack
xn_win_set_b6 win_set_b5 ano_held vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high stack

* win = not (ret_en or cat_en or win_set_b)
xp_win1 win1 ret_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xp_win2 win2 cat_en win1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xp_win3 win win_set_b win2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xn_win1 win ret_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xn_win2 win cat_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xn_win3 win win_set_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum

* keep-alive sink enable and mirror release
xp_park_o park_o win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_park_o park_o win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp_pu_o pu_o park_o vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_pu_o pu_o park_o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* window open for a while
xp_pu_ready_slow pu_ready_slow win vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fast recharge
xn_pu_ready_slow pu_ready_slow win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: about 14 ns at tt
xc_pu_ready_slow vss pu_ready_slow vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 75 fF of gate
xp_pu_ready pu_ready pu_ready_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_pu_ready pu_ready pu_ready_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Anodic switch, and its hold while M_dum's gate returns, cleared by the cathodic enable
* ano_b = not (ano_en and pu_ready and cat_idle, or ano_o and dg_busy and not cat_en)
xp_ano_b1 ano_b1 ano_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-high stack
xp_ano_b2 ano_b1 pu_ready vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-high stack
xp_ano_b3 ano_b1 cat_idle vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-high stack
xp_ano_b4 ano_b ano_o ano_b1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-high stack
xp_ano_b5 ano_b dg_busy ano_b1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-high stack
xp_ano_b6 ano_b cat_en_b ano_b1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-high stack
xn_ano_b1 ano_b ano_en ano_b2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xn_ano_b2 ano_b2 pu_ready ano_b3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xn_ano_b3 ano_b3 cat_idle vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xn_ano_b4 ano_b ano_o ano_b4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xn_ano_b5 ano_b4 dg_busy ano_b5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xn_ano_b6 ano_b5 cat_en_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high series stack
xp_ano_o ano_o ano_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_ano_o ano_o ano_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* anodic off for a while
xp_ano_idle_slow ano_idle_slow ano_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fast recharge
xn_ano_idle_slow ano_idle_slow ano_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: about 14 ns at tt
xc_ano_idle_slow vss ano_idle_slow vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 75 fF of gate
xp_ano_idle ano_idle ano_idle_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_ano_idle ano_idle ano_idle_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* anodic on, held about 2 ns after it opens (a short slow stage)
xp_ano_held ano_held ano_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fast recharge
xn_ano_held ano_held ano_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1: about 2 ns at tt, which centres charge_left over the corners
xc_ano_held vss ano_held vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 75 fF of gate

* enables inverted, for the holds
xp_cat_en_b cat_en_b cat_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_cat_en_b cat_en_b cat_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp_ano_en_b ano_en_b ano_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_ano_en_b ano_en_b ano_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* a steering switch driven
xp_sw_on_b1 sw_on_b1 cat_o vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high series stack
xp_sw_on_b2 sw_on_b ano_o sw_on_b1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high series stack
xn_sw_on_b1 sw_on_b cat_o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xn_sw_on_b2 sw_on_b ano_o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xp_sw_on sw_on sw_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_sw_on sw_on sw_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* switch driven for a while; its slow node is the active-low input of dg_off
xp_sw_slow sw_slow sw_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fast recharge
xn_sw_slow sw_slow sw_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: about 14 ns at tt
xc_sw_slow vss sw_slow vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 75 fF of gate

* dg_off = not (sw_slow or active_b): falls at once with the enable
xp_dg_off1 dg_off1 sw_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high series stack
xp_dg_off2 dg_off active_b dg_off1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high series stack
xn_dg_off1 dg_off sw_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xn_dg_off2 dg_off active_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xp_dg_off_b dg_off_b dg_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_dg_off_b dg_off_b dg_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* dummy gate away from vdum, and for a slow stage after it is released
xp_dg_busy_slow dg_busy_slow dg_off_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fast recharge
xn_dg_busy_slow dg_busy_slow dg_off_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: about 14 ns at tt
xc_dg_busy_slow vss dg_busy_slow vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 75 fF of gate
xp_dg_busy_b dg_busy_b dg_busy_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_dg_busy_b dg_busy_b dg_busy_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp_dg_busy dg_busy dg_busy_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_dg_busy dg_busy dg_busy_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends
