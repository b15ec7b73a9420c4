* tx_sel cell select
.subckt tx_sel d db dt dtb s1 s0 y yb vdd vss

* invert selects
* 1 fin: static
Ns1b_p s1b s1 vdd vdd pmos_lvt nfin=1
* 1 fin: static
Ns1b_n s1b s1 vss vss nmos_lvt nfin=1
* 1 fin: static
Ns0b_p s0b s0 vdd vdd pmos_lvt nfin=1
* 1 fin: static
Ns0b_n s0b s0 vss vss nmos_lvt nfin=1

* decode own bit (00)
* 1 fin each: static NOR
Nown_pa own_mid s1 vdd vdd pmos_lvt nfin=1
Nown_pb own s0 own_mid vdd pmos_lvt nfin=1
Nown_na own s1 vss vss nmos_lvt nfin=1
Nown_nb own s0 vss vss nmos_lvt nfin=1
* 1 fin each: static inverter
Nownb_p ownb own vdd vdd pmos_lvt nfin=1
Nownb_n ownb own vss vss nmos_lvt nfin=1

* decode training (01)
* 1 fin each: static NOR
Ntrain_pa train_mid s1 vdd vdd pmos_lvt nfin=1
Ntrain_pb train s0b train_mid vdd pmos_lvt nfin=1
Ntrain_na train s1 vss vss nmos_lvt nfin=1
Ntrain_nb train s0b vss vss nmos_lvt nfin=1
* 1 fin each: static inverter
Ntrainb_p trainb train vdd vdd pmos_lvt nfin=1
Ntrainb_n trainb train vss vss nmos_lvt nfin=1

* decode hold on (10)
* 1 fin each: static NOR
Non_pa on_mid s1b vdd vdd pmos_lvt nfin=1
Non_pb on s0 on_mid vdd pmos_lvt nfin=1
Non_na on s1b vss vss nmos_lvt nfin=1
Non_nb on s0 vss vss nmos_lvt nfin=1
* 1 fin each: static inverter
Nonb_p onb on vdd vdd pmos_lvt nfin=1
Nonb_n onb on vss vss nmos_lvt nfin=1

* decode hold off (11)
* 1 fin each: static NOR
Noff_pa off_mid s1b vdd vdd pmos_lvt nfin=1
Noff_pb off s0b off_mid vdd pmos_lvt nfin=1
Noff_na off s1b vss vss nmos_lvt nfin=1
Noff_nb off s0b vss vss nmos_lvt nfin=1
* 1 fin each: static inverter
Noffb_p offb off vdd vdd pmos_lvt nfin=1
Noffb_n offb off vss vss nmos_lvt nfin=1

* select true side
* The data devices sit at the rails and the enables at the output, so a disabled input never
* reaches x and d and dt see the same gate load in every mode.
* 3 fins: series pair matches the 2-fin pull-down
Nd_p x_d_p d vdd vdd pmos_lvt nfin=3
* 3 fins: enable in series
Nd_pe x ownb x_d_p vdd pmos_lvt nfin=3
* 2 fins: enable in series
Nd_ne x own x_d_n vss nmos_lvt nfin=2
* 2 fins: drives the output inverter in about 4 ps
Nd_n x_d_n d vss vss nmos_lvt nfin=2
* 3 fins: same as the own-bit branch, so delay is equal
Nt_p x_t_p dt vdd vdd pmos_lvt nfin=3
Nt_pe x trainb x_t_p vdd pmos_lvt nfin=3
Nt_ne x train x_t_n vss nmos_lvt nfin=2
Nt_n x_t_n dt vss vss nmos_lvt nfin=2
* 1 fin each: static hold levels
Nx_on x on vss vss nmos_lvt nfin=1
Nx_off x offb vdd vdd pmos_lvt nfin=1

* select complement side
* 3 fins: mirror of the true side
Ndb_p xb_d_p db vdd vdd pmos_lvt nfin=3
Ndb_pe xb ownb xb_d_p vdd pmos_lvt nfin=3
Ndb_ne xb own xb_d_n vss nmos_lvt nfin=2
Ndb_n xb_d_n db vss vss nmos_lvt nfin=2
Ndtb_p xb_t_p dtb vdd vdd pmos_lvt nfin=3
Ndtb_pe xb trainb xb_t_p vdd pmos_lvt nfin=3
Ndtb_ne xb train xb_t_n vss nmos_lvt nfin=2
Ndtb_n xb_t_n dtb vss vss nmos_lvt nfin=2
* 1 fin each: static hold levels
Nxb_on xb onb vdd vdd pmos_lvt nfin=1
Nxb_off xb off vss vss nmos_lvt nfin=1

* output inverters
* 3 fins: drives one tx_cell input or four tx_sel inputs
Ny_p y x vdd vdd pmos_lvt nfin=3
* 2 fins: equal rise and fall with the 3-fin pull-up
Ny_n y x vss vss nmos_lvt nfin=2
* 3 fins: mirror of y
Nyb_p yb xb vdd vdd pmos_lvt nfin=3
* 2 fins: mirror of y
Nyb_n yb xb vss vss nmos_lvt nfin=2

* junction stand-ins
* 0.45 fF: 9 fins on x and on xb
Cj_x x vss {0.45f*cscale}
Cj_xb xb vss {0.45f*cscale}
* 0.25 fF: 5 fins on y and on yb
Cj_y y vss {0.25f*cscale}
Cj_yb yb vss {0.25f*cscale}

* wire loads
Cw_x x vss {0.15f*wirex*cscale}
Cw_xb xb vss {0.15f*wirex*cscale}
Cw_y y vss {0.15f*wirex*cscale}
Cw_yb yb vss {0.15f*wirex*cscale}
Cw_x_d_p x_d_p vss {0.15f*wirex*cscale}
Cw_x_d_n x_d_n vss {0.15f*wirex*cscale}
Cw_x_t_p x_t_p vss {0.15f*wirex*cscale}
Cw_x_t_n x_t_n vss {0.15f*wirex*cscale}
Cw_xb_d_p xb_d_p vss {0.15f*wirex*cscale}
Cw_xb_d_n xb_d_n vss {0.15f*wirex*cscale}
Cw_xb_t_p xb_t_p vss {0.15f*wirex*cscale}
Cw_xb_t_n xb_t_n vss {0.15f*wirex*cscale}
Cw_s1b s1b vss {0.15f*wirex*cscale}
Cw_s0b s0b vss {0.15f*wirex*cscale}
Cw_own own vss {0.15f*wirex*cscale}
Cw_ownb ownb vss {0.15f*wirex*cscale}
Cw_train train vss {0.15f*wirex*cscale}
Cw_trainb trainb vss {0.15f*wirex*cscale}
Cw_on on vss {0.15f*wirex*cscale}
Cw_onb onb vss {0.15f*wirex*cscale}
Cw_off off vss {0.15f*wirex*cscale}
Cw_offb offb vss {0.15f*wirex*cscale}
.ends tx_sel
