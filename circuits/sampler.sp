* sampler

.subckt sampler tsam ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 snap0 snap1 snap2 snap3 snap4 snap5 snap6 snap7 vdd vss

* xp and xn have no precharge devices. They charge to about vdd - Vt through the latch NMOS
* while setb and rstb are high, which saves two devices a flop and shortens the aperture offset.

* FLOP 0: ph0 AGAINST ph4
Ntail0 tail0 tsam vss vss nmos_slvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ slvt 4 fins: fast turn-on keeps the aperture offset short
Ninp0 xp0 ph0 tail0 vss nmos_slvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins only: gate load on the ring node, slvt for gain at mid-rail
Ninn0 xn0 ph4 tail0 vss nmos_slvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ matches inp
Nlatnp0 setb0 rstb0 xp0 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ regeneration
Nlatnn0 rstb0 setb0 xn0 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ regeneration
Nlatpp0 setb0 rstb0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ restores the losing side to vdd
Nlatpn0 rstb0 setb0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ restores the losing side to vdd
Nprep0 setb0 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 ns of precharge, minimum size
Npren0 rstb0 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 ns of precharge, minimum size
Nholdpa0 snap0 setb0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum: drives the snapshot wire only
Nholdpb0 snap0 snapb0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdna0 snap0 setb0 setm0 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnb0 setm0 snapb0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdpc0 snapb0 rstb0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdpd0 snapb0 snap0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnc0 snapb0 rstb0 rstm0 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnd0 rstm0 snap0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Ctail0 tail0 vss {0.15f*cfac*wire}
Cxp0 xp0 vss {0.15f*cfac*wire}
Cxn0 xn0 vss {0.15f*cfac*wire}
Csetb0 setb0 vss {0.15f*cfac*wire}
Crstb0 rstb0 vss {0.15f*cfac*wire}
Csnap0 snap0 vss {0.15f*cfac*wire}
Csnapb0 snapb0 vss {0.15f*cfac*wire}
Csetm0 setm0 vss {0.15f*cfac*wire}
Crstm0 rstm0 vss {0.15f*cfac*wire}

* FLOP 1: ph1 AGAINST ph5
Ntail1 tail1 tsam vss vss nmos_slvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ slvt 4 fins: fast turn-on keeps the aperture offset short
Ninp1 xp1 ph1 tail1 vss nmos_slvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins only: gate load on the ring node, slvt for gain at mid-rail
Ninn1 xn1 ph5 tail1 vss nmos_slvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ matches inp
Nlatnp1 setb1 rstb1 xp1 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ regeneration
Nlatnn1 rstb1 setb1 xn1 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ regeneration
Nlatpp1 setb1 rstb1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ restores the losing side to vdd
Nlatpn1 rstb1 setb1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ restores the losing side to vdd
Nprep1 setb1 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 ns of precharge, minimum size
Npren1 rstb1 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 ns of precharge, minimum size
Nholdpa1 snap1 setb1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum: drives the snapshot wire only
Nholdpb1 snap1 snapb1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdna1 snap1 setb1 setm1 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnb1 setm1 snapb1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdpc1 snapb1 rstb1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdpd1 snapb1 snap1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnc1 snapb1 rstb1 rstm1 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnd1 rstm1 snap1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Ctail1 tail1 vss {0.15f*cfac*wire}
Cxp1 xp1 vss {0.15f*cfac*wire}
Cxn1 xn1 vss {0.15f*cfac*wire}
Csetb1 setb1 vss {0.15f*cfac*wire}
Crstb1 rstb1 vss {0.15f*cfac*wire}
Csnap1 snap1 vss {0.15f*cfac*wire}
Csnapb1 snapb1 vss {0.15f*cfac*wire}
Csetm1 setm1 vss {0.15f*cfac*wire}
Crstm1 rstm1 vss {0.15f*cfac*wire}

* FLOP 2: ph2 AGAINST ph6
Ntail2 tail2 tsam vss vss nmos_slvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ slvt 4 fins: fast turn-on keeps the aperture offset short
Ninp2 xp2 ph2 tail2 vss nmos_slvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins only: gate load on the ring node, slvt for gain at mid-rail
Ninn2 xn2 ph6 tail2 vss nmos_slvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ matches inp
Nlatnp2 setb2 rstb2 xp2 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ regeneration
Nlatnn2 rstb2 setb2 xn2 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ regeneration
Nlatpp2 setb2 rstb2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ restores the losing side to vdd
Nlatpn2 rstb2 setb2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ restores the losing side to vdd
Nprep2 setb2 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 ns of precharge, minimum size
Npren2 rstb2 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 ns of precharge, minimum size
Nholdpa2 snap2 setb2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum: drives the snapshot wire only
Nholdpb2 snap2 snapb2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdna2 snap2 setb2 setm2 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnb2 setm2 snapb2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdpc2 snapb2 rstb2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdpd2 snapb2 snap2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnc2 snapb2 rstb2 rstm2 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnd2 rstm2 snap2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Ctail2 tail2 vss {0.15f*cfac*wire}
Cxp2 xp2 vss {0.15f*cfac*wire}
Cxn2 xn2 vss {0.15f*cfac*wire}
Csetb2 setb2 vss {0.15f*cfac*wire}
Crstb2 rstb2 vss {0.15f*cfac*wire}
Csnap2 snap2 vss {0.15f*cfac*wire}
Csnapb2 snapb2 vss {0.15f*cfac*wire}
Csetm2 setm2 vss {0.15f*cfac*wire}
Crstm2 rstm2 vss {0.15f*cfac*wire}

* FLOP 3: ph3 AGAINST ph7
Ntail3 tail3 tsam vss vss nmos_slvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ slvt 4 fins: fast turn-on keeps the aperture offset short
Ninp3 xp3 ph3 tail3 vss nmos_slvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins only: gate load on the ring node, slvt for gain at mid-rail
Ninn3 xn3 ph7 tail3 vss nmos_slvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ matches inp
Nlatnp3 setb3 rstb3 xp3 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ regeneration
Nlatnn3 rstb3 setb3 xn3 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ regeneration
Nlatpp3 setb3 rstb3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ restores the losing side to vdd
Nlatpn3 rstb3 setb3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ restores the losing side to vdd
Nprep3 setb3 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 ns of precharge, minimum size
Npren3 rstb3 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 ns of precharge, minimum size
Nholdpa3 snap3 setb3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum: drives the snapshot wire only
Nholdpb3 snap3 snapb3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdna3 snap3 setb3 setm3 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnb3 setm3 snapb3 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdpc3 snapb3 rstb3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdpd3 snapb3 snap3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnc3 snapb3 rstb3 rstm3 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnd3 rstm3 snap3 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Ctail3 tail3 vss {0.15f*cfac*wire}
Cxp3 xp3 vss {0.15f*cfac*wire}
Cxn3 xn3 vss {0.15f*cfac*wire}
Csetb3 setb3 vss {0.15f*cfac*wire}
Crstb3 rstb3 vss {0.15f*cfac*wire}
Csnap3 snap3 vss {0.15f*cfac*wire}
Csnapb3 snapb3 vss {0.15f*cfac*wire}
Csetm3 setm3 vss {0.15f*cfac*wire}
Crstm3 rstm3 vss {0.15f*cfac*wire}

* FLOP 4: ph4 AGAINST ph0
Ntail4 tail4 tsam vss vss nmos_slvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ slvt 4 fins: fast turn-on keeps the aperture offset short
Ninp4 xp4 ph4 tail4 vss nmos_slvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins only: gate load on the ring node, slvt for gain at mid-rail
Ninn4 xn4 ph0 tail4 vss nmos_slvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ matches inp
Nlatnp4 setb4 rstb4 xp4 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ regeneration
Nlatnn4 rstb4 setb4 xn4 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ regeneration
Nlatpp4 setb4 rstb4 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ restores the losing side to vdd
Nlatpn4 rstb4 setb4 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ restores the losing side to vdd
Nprep4 setb4 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 ns of precharge, minimum size
Npren4 rstb4 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 ns of precharge, minimum size
Nholdpa4 snap4 setb4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum: drives the snapshot wire only
Nholdpb4 snap4 snapb4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdna4 snap4 setb4 setm4 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnb4 setm4 snapb4 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdpc4 snapb4 rstb4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdpd4 snapb4 snap4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnc4 snapb4 rstb4 rstm4 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnd4 rstm4 snap4 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Ctail4 tail4 vss {0.15f*cfac*wire}
Cxp4 xp4 vss {0.15f*cfac*wire}
Cxn4 xn4 vss {0.15f*cfac*wire}
Csetb4 setb4 vss {0.15f*cfac*wire}
Crstb4 rstb4 vss {0.15f*cfac*wire}
Csnap4 snap4 vss {0.15f*cfac*wire}
Csnapb4 snapb4 vss {0.15f*cfac*wire}
Csetm4 setm4 vss {0.15f*cfac*wire}
Crstm4 rstm4 vss {0.15f*cfac*wire}

* FLOP 5: ph5 AGAINST ph1
Ntail5 tail5 tsam vss vss nmos_slvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ slvt 4 fins: fast turn-on keeps the aperture offset short
Ninp5 xp5 ph5 tail5 vss nmos_slvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins only: gate load on the ring node, slvt for gain at mid-rail
Ninn5 xn5 ph1 tail5 vss nmos_slvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ matches inp
Nlatnp5 setb5 rstb5 xp5 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ regeneration
Nlatnn5 rstb5 setb5 xn5 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ regeneration
Nlatpp5 setb5 rstb5 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ restores the losing side to vdd
Nlatpn5 rstb5 setb5 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ restores the losing side to vdd
Nprep5 setb5 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 ns of precharge, minimum size
Npren5 rstb5 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 ns of precharge, minimum size
Nholdpa5 snap5 setb5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum: drives the snapshot wire only
Nholdpb5 snap5 snapb5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdna5 snap5 setb5 setm5 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnb5 setm5 snapb5 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdpc5 snapb5 rstb5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdpd5 snapb5 snap5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnc5 snapb5 rstb5 rstm5 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnd5 rstm5 snap5 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Ctail5 tail5 vss {0.15f*cfac*wire}
Cxp5 xp5 vss {0.15f*cfac*wire}
Cxn5 xn5 vss {0.15f*cfac*wire}
Csetb5 setb5 vss {0.15f*cfac*wire}
Crstb5 rstb5 vss {0.15f*cfac*wire}
Csnap5 snap5 vss {0.15f*cfac*wire}
Csnapb5 snapb5 vss {0.15f*cfac*wire}
Csetm5 setm5 vss {0.15f*cfac*wire}
Crstm5 rstm5 vss {0.15f*cfac*wire}

* FLOP 6: ph6 AGAINST ph2
Ntail6 tail6 tsam vss vss nmos_slvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ slvt 4 fins: fast turn-on keeps the aperture offset short
Ninp6 xp6 ph6 tail6 vss nmos_slvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins only: gate load on the ring node, slvt for gain at mid-rail
Ninn6 xn6 ph2 tail6 vss nmos_slvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ matches inp
Nlatnp6 setb6 rstb6 xp6 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ regeneration
Nlatnn6 rstb6 setb6 xn6 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ regeneration
Nlatpp6 setb6 rstb6 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ restores the losing side to vdd
Nlatpn6 rstb6 setb6 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ restores the losing side to vdd
Nprep6 setb6 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 ns of precharge, minimum size
Npren6 rstb6 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 ns of precharge, minimum size
Nholdpa6 snap6 setb6 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum: drives the snapshot wire only
Nholdpb6 snap6 snapb6 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdna6 snap6 setb6 setm6 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnb6 setm6 snapb6 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdpc6 snapb6 rstb6 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdpd6 snapb6 snap6 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnc6 snapb6 rstb6 rstm6 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnd6 rstm6 snap6 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Ctail6 tail6 vss {0.15f*cfac*wire}
Cxp6 xp6 vss {0.15f*cfac*wire}
Cxn6 xn6 vss {0.15f*cfac*wire}
Csetb6 setb6 vss {0.15f*cfac*wire}
Crstb6 rstb6 vss {0.15f*cfac*wire}
Csnap6 snap6 vss {0.15f*cfac*wire}
Csnapb6 snapb6 vss {0.15f*cfac*wire}
Csetm6 setm6 vss {0.15f*cfac*wire}
Crstm6 rstm6 vss {0.15f*cfac*wire}

* FLOP 7: ph7 AGAINST ph3
Ntail7 tail7 tsam vss vss nmos_slvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ slvt 4 fins: fast turn-on keeps the aperture offset short
Ninp7 xp7 ph7 tail7 vss nmos_slvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins only: gate load on the ring node, slvt for gain at mid-rail
Ninn7 xn7 ph3 tail7 vss nmos_slvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ matches inp
Nlatnp7 setb7 rstb7 xp7 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ regeneration
Nlatnn7 rstb7 setb7 xn7 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ regeneration
Nlatpp7 setb7 rstb7 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ restores the losing side to vdd
Nlatpn7 rstb7 setb7 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ restores the losing side to vdd
Nprep7 setb7 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 ns of precharge, minimum size
Npren7 rstb7 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 ns of precharge, minimum size
Nholdpa7 snap7 setb7 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum: drives the snapshot wire only
Nholdpb7 snap7 snapb7 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdna7 snap7 setb7 setm7 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnb7 setm7 snapb7 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdpc7 snapb7 rstb7 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdpd7 snapb7 snap7 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnc7 snapb7 rstb7 rstm7 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Nholdnd7 rstm7 snap7 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ minimum
Ctail7 tail7 vss {0.15f*cfac*wire}
Cxp7 xp7 vss {0.15f*cfac*wire}
Cxn7 xn7 vss {0.15f*cfac*wire}
Csetb7 setb7 vss {0.15f*cfac*wire}
Crstb7 rstb7 vss {0.15f*cfac*wire}
Csnap7 snap7 vss {0.15f*cfac*wire}
Csnapb7 snapb7 vss {0.15f*cfac*wire}
Csetm7 setm7 vss {0.15f*cfac*wire}
Crstm7 rstm7 vss {0.15f*cfac*wire}

* DUMMY INPUT PAIRS
* A ring node loads its two input devices more while they evaluate (tsam high) than while they wait
* (tsam low). Each phase pair therefore also drives a dummy pair of twice the width, which evaluates while
* tsam is low and waits, at the same node voltages, while tsam is high. The ring sees the same load in
* both halves of the reference period. The dummy drains have no latch, so its current stops once they discharge.
Ndclk1p tsamn tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: the only added load on tsam
Ndclk1n tsamn tsam vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: the only added load on tsam
Ndclk2p tsamr tsamn vdd vdd pmos_lvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: 32 pull-up gates and the next inverter
Ndclk2n tsamr tsamn vss vss nmos_lvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: 32 pull-up gates and the next inverter
Ndclk3p tsamd tsamr vdd vdd pmos_lvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: 32 dummy tail gates
Ndclk3n tsamd tsamr vss vss nmos_lvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: 32 dummy tail gates
* ph0 and ph4, as in flops 0 and 4
Ndtail0 dtail0 tsamd vss vss nmos_slvt l=20n nfin=8 asej=9.60e-15 adej=9.60e-15 psej=5.2e-07 pdej=5.2e-07 $ 8 fins: the two tails of flops 0 and 4
Ndinp0 dxp0 ph0 dtail0 vss nmos_slvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: the two input devices on this node
Ndinn0 dxn0 ph4 dtail0 vss nmos_slvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: the two input devices on this node
Ndpup0 vdd tsamr dxp0 vss nmos_lvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins lvt: holds the drain at vdd - Vt like the latch devices
Ndpun0 vdd tsamr dxn0 vss nmos_lvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins lvt: holds the drain at vdd - Vt like the latch devices
* ph1 and ph5, as in flops 1 and 5
Ndtail1 dtail1 tsamd vss vss nmos_slvt l=20n nfin=8 asej=9.60e-15 adej=9.60e-15 psej=5.2e-07 pdej=5.2e-07 $ 8 fins: the two tails of flops 1 and 5
Ndinp1 dxp1 ph1 dtail1 vss nmos_slvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: the two input devices on this node
Ndinn1 dxn1 ph5 dtail1 vss nmos_slvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: the two input devices on this node
Ndpup1 vdd tsamr dxp1 vss nmos_lvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins lvt: holds the drain at vdd - Vt like the latch devices
Ndpun1 vdd tsamr dxn1 vss nmos_lvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins lvt: holds the drain at vdd - Vt like the latch devices
* ph2 and ph6, as in flops 2 and 6
Ndtail2 dtail2 tsamd vss vss nmos_slvt l=20n nfin=8 asej=9.60e-15 adej=9.60e-15 psej=5.2e-07 pdej=5.2e-07 $ 8 fins: the two tails of flops 2 and 6
Ndinp2 dxp2 ph2 dtail2 vss nmos_slvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: the two input devices on this node
Ndinn2 dxn2 ph6 dtail2 vss nmos_slvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: the two input devices on this node
Ndpup2 vdd tsamr dxp2 vss nmos_lvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins lvt: holds the drain at vdd - Vt like the latch devices
Ndpun2 vdd tsamr dxn2 vss nmos_lvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins lvt: holds the drain at vdd - Vt like the latch devices
* ph3 and ph7, as in flops 3 and 7
Ndtail3 dtail3 tsamd vss vss nmos_slvt l=20n nfin=8 asej=9.60e-15 adej=9.60e-15 psej=5.2e-07 pdej=5.2e-07 $ 8 fins: the two tails of flops 3 and 7
Ndinp3 dxp3 ph3 dtail3 vss nmos_slvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: the two input devices on this node
Ndinn3 dxn3 ph7 dtail3 vss nmos_slvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: the two input devices on this node
Ndpup3 vdd tsamr dxp3 vss nmos_lvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins lvt: holds the drain at vdd - Vt like the latch devices
Ndpun3 vdd tsamr dxn3 vss nmos_lvt l=20n nfin=4 asej=4.80e-15 adej=4.80e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins lvt: holds the drain at vdd - Vt like the latch devices
Cw_tsamn tsamn vss {0.15f*cfac*wire}
Cw_tsamr tsamr vss {0.15f*cfac*wire}
Cw_tsamd tsamd vss {0.15f*cfac*wire}
Cw_dtail0 dtail0 vss {0.15f*cfac*wire}
Cw_dxp0 dxp0 vss {0.15f*cfac*wire}
Cw_dxn0 dxn0 vss {0.15f*cfac*wire}
Cw_dtail1 dtail1 vss {0.15f*cfac*wire}
Cw_dxp1 dxp1 vss {0.15f*cfac*wire}
Cw_dxn1 dxn1 vss {0.15f*cfac*wire}
Cw_dtail2 dtail2 vss {0.15f*cfac*wire}
Cw_dxp2 dxp2 vss {0.15f*cfac*wire}
Cw_dxn2 dxn2 vss {0.15f*cfac*wire}
Cw_dtail3 dtail3 vss {0.15f*cfac*wire}
Cw_dxp3 dxp3 vss {0.15f*cfac*wire}
Cw_dxn3 dxn3 vss {0.15f*cfac*wire}

.ends sampler
