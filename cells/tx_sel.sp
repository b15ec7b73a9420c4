* tx_sel cell select
.subckt tx_sel d db dt dtb s1 s0 y yb vdd vss

* invert selects
Ns0b_p s0b s0 vdd vdd pmos_lvt nfin=1                   $ 1 fin: static
Ns0b_n s0b s0 vss vss nmos_lvt nfin=1                   $ 1 fin: static
Ns1b_p s1b s1 vdd vdd pmos_lvt nfin=1                   $ 1 fin: static
Ns1b_n s1b s1 vss vss nmos_lvt nfin=1                   $ 1 fin: static

* gate both stages off in hold
* One head and one tail feed every branch of x and xb. They sit in series with the data
* devices, so they are made wide and cost about 2 ps against a two-device stack.
Nhead head s1 vdd vdd pmos_lvt nfin=40                  $ 40 fins: keeps the series drop small behind the 3-fin branches
Ntail tail s1b vss vss nmos_lvt nfin=30                 $ 30 fins: keeps the series drop small behind the 2-fin branches

* select true side
* The data devices sit at head and tail and the s0 enables at x, so a disabled input never
* reaches x and d and dt see the same gate load in every mode.
Nd_p x_d_p d head vdd pmos_lvt nfin=3                   $ 3 fins: same gate load on d as a 5-fin inverter input
Nd_pe x s0 x_d_p vdd pmos_lvt nfin=3                    $ 3 fins: wider enables load x more than they gain in the stack
Nd_ne x s0b x_d_n vss nmos_lvt nfin=2                   $ 2 fins: as the pull-up enable
Nd_n x_d_n d tail vss nmos_lvt nfin=2                   $ 2 fins: equal rise and fall on x with the 3-fin pull-up
Nt_p x_t_p dt head vdd pmos_lvt nfin=3                  $ as the own-bit branch, so delay from dt equals delay from d
Nt_pe x s0b x_t_p vdd pmos_lvt nfin=3                   $ as the own-bit branch
Nt_ne x s0 x_t_n vss nmos_lvt nfin=2                    $ as the own-bit branch
Nt_n x_t_n dt tail vss nmos_lvt nfin=2                  $ as the own-bit branch

* select complement side
Ndb_p xb_d_p db head vdd pmos_lvt nfin=3                $ mirror of the true side
Ndb_pe xb s0 xb_d_p vdd pmos_lvt nfin=3                 $ mirror of the true side
Ndb_ne xb s0b xb_d_n vss nmos_lvt nfin=2                $ mirror of the true side
Ndb_n xb_d_n db tail vss nmos_lvt nfin=2                $ mirror of the true side
Ndtb_p xb_t_p dtb head vdd pmos_lvt nfin=3              $ mirror of the true side
Ndtb_pe xb s0b xb_t_p vdd pmos_lvt nfin=3               $ mirror of the true side
Ndtb_ne xb s0 xb_t_n vss nmos_lvt nfin=2                $ mirror of the true side
Ndtb_n xb_t_n dtb tail vss nmos_lvt nfin=2              $ mirror of the true side

* hold x at s0 and xb at s0b
Nx_hold_n x s1 s0 vss nmos_lvt nfin=1                   $ 1 fin: static hold level
Nx_hold_p x s1b s0 vdd pmos_lvt nfin=1                  $ 1 fin: static hold level
Nxb_hold_n xb s1 s0b vss nmos_lvt nfin=1                $ 1 fin: static hold level
Nxb_hold_p xb s1b s0b vdd pmos_lvt nfin=1               $ 1 fin: static hold level

* output inverters
Ny_p y x vdd vdd pmos_lvt nfin=5                        $ 5 fins: as a mux output, so a training buffer into four selects matches a data mux
Ny_n y x vss vss nmos_lvt nfin=4                        $ 4 fins: equal rise and fall with the 5-fin pull-up
Nyb_p yb xb vdd vdd pmos_lvt nfin=5                     $ 5 fins: mirror of y
Nyb_n yb xb vss vss nmos_lvt nfin=4                     $ 4 fins: mirror of y

* junction stand-ins
Cj_x x vss {0.6f*cscale}                                $ 0.6 fF: 12 fins
Cj_xb xb vss {0.6f*cscale}                              $ 0.6 fF: 12 fins
Cj_y y vss {0.45f*cscale}                               $ 0.45 fF: 9 fins
Cj_yb yb vss {0.45f*cscale}                             $ 0.45 fF: 9 fins
Cj_head head vss {2.6f*cscale}                          $ 2.6 fF: 52 fins
Cj_tail tail vss {1.9f*cscale}                          $ 1.9 fF: 38 fins

* wire loads
Cw_x x vss {0.15f*wirex*cscale}
Cw_xb xb vss {0.15f*wirex*cscale}
Cw_y y vss {0.15f*wirex*cscale}
Cw_yb yb vss {0.15f*wirex*cscale}
Cw_head head vss {0.15f*wirex*cscale}
Cw_tail tail vss {0.15f*wirex*cscale}
Cw_x_d_p x_d_p vss {0.15f*wirex*cscale}
Cw_x_d_n x_d_n vss {0.15f*wirex*cscale}
Cw_x_t_p x_t_p vss {0.15f*wirex*cscale}
Cw_x_t_n x_t_n vss {0.15f*wirex*cscale}
Cw_xb_d_p xb_d_p vss {0.15f*wirex*cscale}
Cw_xb_d_n xb_d_n vss {0.15f*wirex*cscale}
Cw_xb_t_p xb_t_p vss {0.15f*wirex*cscale}
Cw_xb_t_n xb_t_n vss {0.15f*wirex*cscale}
Cw_s0b s0b vss {0.15f*wirex*cscale}
Cw_s1b s1b vss {0.15f*wirex*cscale}
.ends tx_sel
