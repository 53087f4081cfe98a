** nsddl_ph as xschem writes it, with the schematic path left out
.subckt nsddl_ph CLK RESET_B PRE DIS VDD VSS
*.PININFO CLK:I RESET_B:I PRE:O DIS:O VDD:B VSS:B
XMCKN ckb CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMCKP VDD CLK ckb VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMCK2N ck ckb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMCK2P VDD ckb ck VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMMIN1 m1 ckb mi_n VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMMIN2 mi_n q VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMMIP1 mi_p ck m1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMMIP2 VDD q mi_p VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMMNN1 m2 m1 mn_n VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMMNN2 mn_n RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMMNP1 VDD m1 m2 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMMNP2 VDD RESET_B m2 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMMKN1 m1 ck mk_n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMMKN2 mk_n m2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMMKP1 mk_p ckb m1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMMKP2 VDD m2 mk_p VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMSIN1 q ck si_n VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMSIN2 si_n m2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMSIP1 si_p ckb q VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMSIP2 VDD m2 si_p VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMSNN1 qb q sn_n VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMSNN2 sn_n RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMSNP1 VDD q qb VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMSNP2 VDD RESET_B qb VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMSKN1 q ckb sk_n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMSKN2 sk_n qb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMSKP1 sk_p ck q VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMSKP2 VDD qb sk_p VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMPBN pb q VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMPBP VDD q pb VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMPDN PRE pb VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=2 m=1
XMPDP VDD pb PRE VDD sg13_lv_pmos w=2.40u l=0.13u ng=3 m=1
XMDNN1 disb PRE dn_n VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMDNN2 dn_n ckb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMDNP1 VDD PRE disb VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMDNP2 VDD ckb disb VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMDDN DIS disb VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=3 m=1
XMDDP VDD disb DIS VDD sg13_lv_pmos w=2.40u l=0.13u ng=3 m=1
.ends
