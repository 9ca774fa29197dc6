* select retiming flops

.subckt retime seld0 seld1 seld2 seld3 seld4 seld5 seld6 seld7 refbn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 vdd vss

* BIT 0
* Single-phase flop on the rising edge of refbn. The input stage is a plain inverter because seld
* only changes while refbn is low. The keepers hold pre and selb through the 2 ns of either phase
* and give every node a DC path, so the operating point also converges with refbn high.
Ninp0 seldn0 seld0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: only the evaluate stack loads it
Ninn0 seldn0 seld0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin
Npre0 pre0 refbn vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: precharge while refbn is low
Neval0 pre0 seldn0 stack0a vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: pulls pre down against its keeper
Nevclk0 stack0a refbn vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins
Nprekeep0 pre0 selb0 vdd vdd pmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin rvt, l=60n: weak keeper on pre
Noutp0 selb0 pre0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: output stage, overrides the selb keeper
Noutclk0 selb0 refbn stack0b vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ 3 fins: stacked pull-down, overrides the selb keeper
Noutn0 stack0b pre0 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ 3 fins
Nselp0 sel0 selb0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: drives one pass gate and the keeper
Nseln0 sel0 selb0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin
Nkeepp0 selb0 sel0 vdd vdd pmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin rvt, l=60n: weak keeper on selb
Nkeepn0 selb0 sel0 vss vss nmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin rvt, l=60n
Cw_seldn0 seldn0 vss {0.15f*cfac*wire}
Cw_pre0 pre0 vss {0.15f*cfac*wire}
Cw_stack0a stack0a vss {0.15f*cfac*wire}
Cw_stack0b stack0b vss {0.15f*cfac*wire}
Cw_selb0 selb0 vss {0.15f*cfac*wire_gating}
Cw_sel0 sel0 vss {0.15f*cfac*wire_gating}

* BIT 1
Ninp1 seldn1 seld1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ninp0
Ninn1 seldn1 seld1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ninn0
Npre1 pre1 refbn vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Npre0
Neval1 pre1 seldn1 stack1a vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Neval0
Nevclk1 stack1a refbn vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nevclk0
Nprekeep1 pre1 selb1 vdd vdd pmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nprekeep0
Noutp1 selb1 pre1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Noutp0
Noutclk1 selb1 refbn stack1b vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Noutclk0
Noutn1 stack1b pre1 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Noutn0
Nselp1 sel1 selb1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nselp0
Nseln1 sel1 selb1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nseln0
Nkeepp1 selb1 sel1 vdd vdd pmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nkeepp0
Nkeepn1 selb1 sel1 vss vss nmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nkeepn0
Cw_seldn1 seldn1 vss {0.15f*cfac*wire}
Cw_pre1 pre1 vss {0.15f*cfac*wire}
Cw_stack1a stack1a vss {0.15f*cfac*wire}
Cw_stack1b stack1b vss {0.15f*cfac*wire}
Cw_selb1 selb1 vss {0.15f*cfac*wire_gating}
Cw_sel1 sel1 vss {0.15f*cfac*wire_gating}

* BIT 2
Ninp2 seldn2 seld2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ninp0
Ninn2 seldn2 seld2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ninn0
Npre2 pre2 refbn vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Npre0
Neval2 pre2 seldn2 stack2a vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Neval0
Nevclk2 stack2a refbn vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nevclk0
Nprekeep2 pre2 selb2 vdd vdd pmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nprekeep0
Noutp2 selb2 pre2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Noutp0
Noutclk2 selb2 refbn stack2b vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Noutclk0
Noutn2 stack2b pre2 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Noutn0
Nselp2 sel2 selb2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nselp0
Nseln2 sel2 selb2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nseln0
Nkeepp2 selb2 sel2 vdd vdd pmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nkeepp0
Nkeepn2 selb2 sel2 vss vss nmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nkeepn0
Cw_seldn2 seldn2 vss {0.15f*cfac*wire}
Cw_pre2 pre2 vss {0.15f*cfac*wire}
Cw_stack2a stack2a vss {0.15f*cfac*wire}
Cw_stack2b stack2b vss {0.15f*cfac*wire}
Cw_selb2 selb2 vss {0.15f*cfac*wire_gating}
Cw_sel2 sel2 vss {0.15f*cfac*wire_gating}

* BIT 3
Ninp3 seldn3 seld3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ninp0
Ninn3 seldn3 seld3 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ninn0
Npre3 pre3 refbn vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Npre0
Neval3 pre3 seldn3 stack3a vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Neval0
Nevclk3 stack3a refbn vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nevclk0
Nprekeep3 pre3 selb3 vdd vdd pmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nprekeep0
Noutp3 selb3 pre3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Noutp0
Noutclk3 selb3 refbn stack3b vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Noutclk0
Noutn3 stack3b pre3 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Noutn0
Nselp3 sel3 selb3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nselp0
Nseln3 sel3 selb3 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nseln0
Nkeepp3 selb3 sel3 vdd vdd pmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nkeepp0
Nkeepn3 selb3 sel3 vss vss nmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nkeepn0
Cw_seldn3 seldn3 vss {0.15f*cfac*wire}
Cw_pre3 pre3 vss {0.15f*cfac*wire}
Cw_stack3a stack3a vss {0.15f*cfac*wire}
Cw_stack3b stack3b vss {0.15f*cfac*wire}
Cw_selb3 selb3 vss {0.15f*cfac*wire_gating}
Cw_sel3 sel3 vss {0.15f*cfac*wire_gating}

* BIT 4
Ninp4 seldn4 seld4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ninp0
Ninn4 seldn4 seld4 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ninn0
Npre4 pre4 refbn vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Npre0
Neval4 pre4 seldn4 stack4a vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Neval0
Nevclk4 stack4a refbn vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nevclk0
Nprekeep4 pre4 selb4 vdd vdd pmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nprekeep0
Noutp4 selb4 pre4 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Noutp0
Noutclk4 selb4 refbn stack4b vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Noutclk0
Noutn4 stack4b pre4 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Noutn0
Nselp4 sel4 selb4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nselp0
Nseln4 sel4 selb4 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nseln0
Nkeepp4 selb4 sel4 vdd vdd pmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nkeepp0
Nkeepn4 selb4 sel4 vss vss nmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nkeepn0
Cw_seldn4 seldn4 vss {0.15f*cfac*wire}
Cw_pre4 pre4 vss {0.15f*cfac*wire}
Cw_stack4a stack4a vss {0.15f*cfac*wire}
Cw_stack4b stack4b vss {0.15f*cfac*wire}
Cw_selb4 selb4 vss {0.15f*cfac*wire_gating}
Cw_sel4 sel4 vss {0.15f*cfac*wire_gating}

* BIT 5
Ninp5 seldn5 seld5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ninp0
Ninn5 seldn5 seld5 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ninn0
Npre5 pre5 refbn vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Npre0
Neval5 pre5 seldn5 stack5a vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Neval0
Nevclk5 stack5a refbn vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nevclk0
Nprekeep5 pre5 selb5 vdd vdd pmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nprekeep0
Noutp5 selb5 pre5 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Noutp0
Noutclk5 selb5 refbn stack5b vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Noutclk0
Noutn5 stack5b pre5 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Noutn0
Nselp5 sel5 selb5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nselp0
Nseln5 sel5 selb5 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nseln0
Nkeepp5 selb5 sel5 vdd vdd pmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nkeepp0
Nkeepn5 selb5 sel5 vss vss nmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nkeepn0
Cw_seldn5 seldn5 vss {0.15f*cfac*wire}
Cw_pre5 pre5 vss {0.15f*cfac*wire}
Cw_stack5a stack5a vss {0.15f*cfac*wire}
Cw_stack5b stack5b vss {0.15f*cfac*wire}
Cw_selb5 selb5 vss {0.15f*cfac*wire_gating}
Cw_sel5 sel5 vss {0.15f*cfac*wire_gating}

* BIT 6
Ninp6 seldn6 seld6 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ninp0
Ninn6 seldn6 seld6 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ninn0
Npre6 pre6 refbn vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Npre0
Neval6 pre6 seldn6 stack6a vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Neval0
Nevclk6 stack6a refbn vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nevclk0
Nprekeep6 pre6 selb6 vdd vdd pmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nprekeep0
Noutp6 selb6 pre6 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Noutp0
Noutclk6 selb6 refbn stack6b vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Noutclk0
Noutn6 stack6b pre6 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Noutn0
Nselp6 sel6 selb6 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nselp0
Nseln6 sel6 selb6 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nseln0
Nkeepp6 selb6 sel6 vdd vdd pmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nkeepp0
Nkeepn6 selb6 sel6 vss vss nmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nkeepn0
Cw_seldn6 seldn6 vss {0.15f*cfac*wire}
Cw_pre6 pre6 vss {0.15f*cfac*wire}
Cw_stack6a stack6a vss {0.15f*cfac*wire}
Cw_stack6b stack6b vss {0.15f*cfac*wire}
Cw_selb6 selb6 vss {0.15f*cfac*wire_gating}
Cw_sel6 sel6 vss {0.15f*cfac*wire_gating}

* BIT 7
Ninp7 seldn7 seld7 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ninp0
Ninn7 seldn7 seld7 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ninn0
Npre7 pre7 refbn vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Npre0
Neval7 pre7 seldn7 stack7a vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Neval0
Nevclk7 stack7a refbn vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nevclk0
Nprekeep7 pre7 selb7 vdd vdd pmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nprekeep0
Noutp7 selb7 pre7 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Noutp0
Noutclk7 selb7 refbn stack7b vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Noutclk0
Noutn7 stack7b pre7 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Noutn0
Nselp7 sel7 selb7 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nselp0
Nseln7 sel7 selb7 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nseln0
Nkeepp7 selb7 sel7 vdd vdd pmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nkeepp0
Nkeepn7 selb7 sel7 vss vss nmos_rvt l=60n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nkeepn0
Cw_seldn7 seldn7 vss {0.15f*cfac*wire}
Cw_pre7 pre7 vss {0.15f*cfac*wire}
Cw_stack7a stack7a vss {0.15f*cfac*wire}
Cw_stack7b stack7b vss {0.15f*cfac*wire}
Cw_selb7 selb7 vss {0.15f*cfac*wire_gating}
Cw_sel7 sel7 vss {0.15f*cfac*wire_gating}
.ends
