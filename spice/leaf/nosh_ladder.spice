* nosh_ladder: 127 rppd units between g1 (top, fed by I_T) and d1 (M1's drain, decision D2); tap
* t<code> goes to g2 through a binary tree of NMOS switches on di_ecode[6:0]; dV = code I_T R_u.
.subckt nosh_ladder vddd vss g1 d1 g2 di_ecode[6] di_ecode[5] di_ecode[4] di_ecode[3] di_ecode[2] di_ecode[1] di_ecode[0]
* R_u: rppd 0.5/22.4 um, 11.5 kohm: 2.3 mV at 200 nA; full scale 127 LSB = 0.29 V
XR0 g1 t1 vss rppd w=0.5u l=22.4u b=0 m=1
XR1 t1 t2 vss rppd w=0.5u l=22.4u b=0 m=1
XR2 t2 t3 vss rppd w=0.5u l=22.4u b=0 m=1
XR3 t3 t4 vss rppd w=0.5u l=22.4u b=0 m=1
XR4 t4 t5 vss rppd w=0.5u l=22.4u b=0 m=1
XR5 t5 t6 vss rppd w=0.5u l=22.4u b=0 m=1
XR6 t6 t7 vss rppd w=0.5u l=22.4u b=0 m=1
XR7 t7 t8 vss rppd w=0.5u l=22.4u b=0 m=1
XR8 t8 t9 vss rppd w=0.5u l=22.4u b=0 m=1
XR9 t9 t10 vss rppd w=0.5u l=22.4u b=0 m=1
XR10 t10 t11 vss rppd w=0.5u l=22.4u b=0 m=1
XR11 t11 t12 vss rppd w=0.5u l=22.4u b=0 m=1
XR12 t12 t13 vss rppd w=0.5u l=22.4u b=0 m=1
XR13 t13 t14 vss rppd w=0.5u l=22.4u b=0 m=1
XR14 t14 t15 vss rppd w=0.5u l=22.4u b=0 m=1
XR15 t15 t16 vss rppd w=0.5u l=22.4u b=0 m=1
XR16 t16 t17 vss rppd w=0.5u l=22.4u b=0 m=1
XR17 t17 t18 vss rppd w=0.5u l=22.4u b=0 m=1
XR18 t18 t19 vss rppd w=0.5u l=22.4u b=0 m=1
XR19 t19 t20 vss rppd w=0.5u l=22.4u b=0 m=1
XR20 t20 t21 vss rppd w=0.5u l=22.4u b=0 m=1
XR21 t21 t22 vss rppd w=0.5u l=22.4u b=0 m=1
XR22 t22 t23 vss rppd w=0.5u l=22.4u b=0 m=1
XR23 t23 t24 vss rppd w=0.5u l=22.4u b=0 m=1
XR24 t24 t25 vss rppd w=0.5u l=22.4u b=0 m=1
XR25 t25 t26 vss rppd w=0.5u l=22.4u b=0 m=1
XR26 t26 t27 vss rppd w=0.5u l=22.4u b=0 m=1
XR27 t27 t28 vss rppd w=0.5u l=22.4u b=0 m=1
XR28 t28 t29 vss rppd w=0.5u l=22.4u b=0 m=1
XR29 t29 t30 vss rppd w=0.5u l=22.4u b=0 m=1
XR30 t30 t31 vss rppd w=0.5u l=22.4u b=0 m=1
XR31 t31 t32 vss rppd w=0.5u l=22.4u b=0 m=1
XR32 t32 t33 vss rppd w=0.5u l=22.4u b=0 m=1
XR33 t33 t34 vss rppd w=0.5u l=22.4u b=0 m=1
XR34 t34 t35 vss rppd w=0.5u l=22.4u b=0 m=1
XR35 t35 t36 vss rppd w=0.5u l=22.4u b=0 m=1
XR36 t36 t37 vss rppd w=0.5u l=22.4u b=0 m=1
XR37 t37 t38 vss rppd w=0.5u l=22.4u b=0 m=1
XR38 t38 t39 vss rppd w=0.5u l=22.4u b=0 m=1
XR39 t39 t40 vss rppd w=0.5u l=22.4u b=0 m=1
XR40 t40 t41 vss rppd w=0.5u l=22.4u b=0 m=1
XR41 t41 t42 vss rppd w=0.5u l=22.4u b=0 m=1
XR42 t42 t43 vss rppd w=0.5u l=22.4u b=0 m=1
XR43 t43 t44 vss rppd w=0.5u l=22.4u b=0 m=1
XR44 t44 t45 vss rppd w=0.5u l=22.4u b=0 m=1
XR45 t45 t46 vss rppd w=0.5u l=22.4u b=0 m=1
XR46 t46 t47 vss rppd w=0.5u l=22.4u b=0 m=1
XR47 t47 t48 vss rppd w=0.5u l=22.4u b=0 m=1
XR48 t48 t49 vss rppd w=0.5u l=22.4u b=0 m=1
XR49 t49 t50 vss rppd w=0.5u l=22.4u b=0 m=1
XR50 t50 t51 vss rppd w=0.5u l=22.4u b=0 m=1
XR51 t51 t52 vss rppd w=0.5u l=22.4u b=0 m=1
XR52 t52 t53 vss rppd w=0.5u l=22.4u b=0 m=1
XR53 t53 t54 vss rppd w=0.5u l=22.4u b=0 m=1
XR54 t54 t55 vss rppd w=0.5u l=22.4u b=0 m=1
XR55 t55 t56 vss rppd w=0.5u l=22.4u b=0 m=1
XR56 t56 t57 vss rppd w=0.5u l=22.4u b=0 m=1
XR57 t57 t58 vss rppd w=0.5u l=22.4u b=0 m=1
XR58 t58 t59 vss rppd w=0.5u l=22.4u b=0 m=1
XR59 t59 t60 vss rppd w=0.5u l=22.4u b=0 m=1
XR60 t60 t61 vss rppd w=0.5u l=22.4u b=0 m=1
XR61 t61 t62 vss rppd w=0.5u l=22.4u b=0 m=1
XR62 t62 t63 vss rppd w=0.5u l=22.4u b=0 m=1
XR63 t63 t64 vss rppd w=0.5u l=22.4u b=0 m=1
XR64 t64 t65 vss rppd w=0.5u l=22.4u b=0 m=1
XR65 t65 t66 vss rppd w=0.5u l=22.4u b=0 m=1
XR66 t66 t67 vss rppd w=0.5u l=22.4u b=0 m=1
XR67 t67 t68 vss rppd w=0.5u l=22.4u b=0 m=1
XR68 t68 t69 vss rppd w=0.5u l=22.4u b=0 m=1
XR69 t69 t70 vss rppd w=0.5u l=22.4u b=0 m=1
XR70 t70 t71 vss rppd w=0.5u l=22.4u b=0 m=1
XR71 t71 t72 vss rppd w=0.5u l=22.4u b=0 m=1
XR72 t72 t73 vss rppd w=0.5u l=22.4u b=0 m=1
XR73 t73 t74 vss rppd w=0.5u l=22.4u b=0 m=1
XR74 t74 t75 vss rppd w=0.5u l=22.4u b=0 m=1
XR75 t75 t76 vss rppd w=0.5u l=22.4u b=0 m=1
XR76 t76 t77 vss rppd w=0.5u l=22.4u b=0 m=1
XR77 t77 t78 vss rppd w=0.5u l=22.4u b=0 m=1
XR78 t78 t79 vss rppd w=0.5u l=22.4u b=0 m=1
XR79 t79 t80 vss rppd w=0.5u l=22.4u b=0 m=1
XR80 t80 t81 vss rppd w=0.5u l=22.4u b=0 m=1
XR81 t81 t82 vss rppd w=0.5u l=22.4u b=0 m=1
XR82 t82 t83 vss rppd w=0.5u l=22.4u b=0 m=1
XR83 t83 t84 vss rppd w=0.5u l=22.4u b=0 m=1
XR84 t84 t85 vss rppd w=0.5u l=22.4u b=0 m=1
XR85 t85 t86 vss rppd w=0.5u l=22.4u b=0 m=1
XR86 t86 t87 vss rppd w=0.5u l=22.4u b=0 m=1
XR87 t87 t88 vss rppd w=0.5u l=22.4u b=0 m=1
XR88 t88 t89 vss rppd w=0.5u l=22.4u b=0 m=1
XR89 t89 t90 vss rppd w=0.5u l=22.4u b=0 m=1
XR90 t90 t91 vss rppd w=0.5u l=22.4u b=0 m=1
XR91 t91 t92 vss rppd w=0.5u l=22.4u b=0 m=1
XR92 t92 t93 vss rppd w=0.5u l=22.4u b=0 m=1
XR93 t93 t94 vss rppd w=0.5u l=22.4u b=0 m=1
XR94 t94 t95 vss rppd w=0.5u l=22.4u b=0 m=1
XR95 t95 t96 vss rppd w=0.5u l=22.4u b=0 m=1
XR96 t96 t97 vss rppd w=0.5u l=22.4u b=0 m=1
XR97 t97 t98 vss rppd w=0.5u l=22.4u b=0 m=1
XR98 t98 t99 vss rppd w=0.5u l=22.4u b=0 m=1
XR99 t99 t100 vss rppd w=0.5u l=22.4u b=0 m=1
XR100 t100 t101 vss rppd w=0.5u l=22.4u b=0 m=1
XR101 t101 t102 vss rppd w=0.5u l=22.4u b=0 m=1
XR102 t102 t103 vss rppd w=0.5u l=22.4u b=0 m=1
XR103 t103 t104 vss rppd w=0.5u l=22.4u b=0 m=1
XR104 t104 t105 vss rppd w=0.5u l=22.4u b=0 m=1
XR105 t105 t106 vss rppd w=0.5u l=22.4u b=0 m=1
XR106 t106 t107 vss rppd w=0.5u l=22.4u b=0 m=1
XR107 t107 t108 vss rppd w=0.5u l=22.4u b=0 m=1
XR108 t108 t109 vss rppd w=0.5u l=22.4u b=0 m=1
XR109 t109 t110 vss rppd w=0.5u l=22.4u b=0 m=1
XR110 t110 t111 vss rppd w=0.5u l=22.4u b=0 m=1
XR111 t111 t112 vss rppd w=0.5u l=22.4u b=0 m=1
XR112 t112 t113 vss rppd w=0.5u l=22.4u b=0 m=1
XR113 t113 t114 vss rppd w=0.5u l=22.4u b=0 m=1
XR114 t114 t115 vss rppd w=0.5u l=22.4u b=0 m=1
XR115 t115 t116 vss rppd w=0.5u l=22.4u b=0 m=1
XR116 t116 t117 vss rppd w=0.5u l=22.4u b=0 m=1
XR117 t117 t118 vss rppd w=0.5u l=22.4u b=0 m=1
XR118 t118 t119 vss rppd w=0.5u l=22.4u b=0 m=1
XR119 t119 t120 vss rppd w=0.5u l=22.4u b=0 m=1
XR120 t120 t121 vss rppd w=0.5u l=22.4u b=0 m=1
XR121 t121 t122 vss rppd w=0.5u l=22.4u b=0 m=1
XR122 t122 t123 vss rppd w=0.5u l=22.4u b=0 m=1
XR123 t123 t124 vss rppd w=0.5u l=22.4u b=0 m=1
XR124 t124 t125 vss rppd w=0.5u l=22.4u b=0 m=1
XR125 t125 t126 vss rppd w=0.5u l=22.4u b=0 m=1
XR126 t126 d1 vss rppd w=0.5u l=22.4u b=0 m=1
* local inverters: en[b] = di_ecode[b], enb[b] its complement (vddd)
XMin0 enb0 di_ecode[0] vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip0 enb0 di_ecode[0] vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMin1 enb1 di_ecode[1] vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip1 enb1 di_ecode[1] vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMin2 enb2 di_ecode[2] vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip2 enb2 di_ecode[2] vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMin3 enb3 di_ecode[3] vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip3 enb3 di_ecode[3] vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMin4 enb4 di_ecode[4] vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip4 enb4 di_ecode[4] vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMin5 enb5 di_ecode[5] vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip5 enb5 di_ecode[5] vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMin6 enb6 di_ecode[6] vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip6 enb6 di_ecode[6] vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* tap tree: lv NMOS 0.3/1 (long-channel Vth about 0.3 V: on at 1.08 V with 0.7 V taps, off with V_GS < -0.2 V)
XS0_0a g1 enb0 m0_0 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_0b t1 di_ecode[0] m0_0 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_1a t2 enb0 m0_1 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_1b t3 di_ecode[0] m0_1 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_2a t4 enb0 m0_2 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_2b t5 di_ecode[0] m0_2 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_3a t6 enb0 m0_3 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_3b t7 di_ecode[0] m0_3 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_4a t8 enb0 m0_4 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_4b t9 di_ecode[0] m0_4 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_5a t10 enb0 m0_5 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_5b t11 di_ecode[0] m0_5 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_6a t12 enb0 m0_6 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_6b t13 di_ecode[0] m0_6 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_7a t14 enb0 m0_7 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_7b t15 di_ecode[0] m0_7 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_8a t16 enb0 m0_8 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_8b t17 di_ecode[0] m0_8 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_9a t18 enb0 m0_9 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_9b t19 di_ecode[0] m0_9 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_10a t20 enb0 m0_10 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_10b t21 di_ecode[0] m0_10 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_11a t22 enb0 m0_11 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_11b t23 di_ecode[0] m0_11 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_12a t24 enb0 m0_12 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_12b t25 di_ecode[0] m0_12 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_13a t26 enb0 m0_13 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_13b t27 di_ecode[0] m0_13 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_14a t28 enb0 m0_14 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_14b t29 di_ecode[0] m0_14 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_15a t30 enb0 m0_15 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_15b t31 di_ecode[0] m0_15 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_16a t32 enb0 m0_16 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_16b t33 di_ecode[0] m0_16 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_17a t34 enb0 m0_17 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_17b t35 di_ecode[0] m0_17 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_18a t36 enb0 m0_18 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_18b t37 di_ecode[0] m0_18 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_19a t38 enb0 m0_19 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_19b t39 di_ecode[0] m0_19 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_20a t40 enb0 m0_20 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_20b t41 di_ecode[0] m0_20 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_21a t42 enb0 m0_21 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_21b t43 di_ecode[0] m0_21 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_22a t44 enb0 m0_22 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_22b t45 di_ecode[0] m0_22 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_23a t46 enb0 m0_23 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_23b t47 di_ecode[0] m0_23 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_24a t48 enb0 m0_24 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_24b t49 di_ecode[0] m0_24 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_25a t50 enb0 m0_25 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_25b t51 di_ecode[0] m0_25 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_26a t52 enb0 m0_26 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_26b t53 di_ecode[0] m0_26 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_27a t54 enb0 m0_27 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_27b t55 di_ecode[0] m0_27 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_28a t56 enb0 m0_28 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_28b t57 di_ecode[0] m0_28 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_29a t58 enb0 m0_29 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_29b t59 di_ecode[0] m0_29 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_30a t60 enb0 m0_30 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_30b t61 di_ecode[0] m0_30 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_31a t62 enb0 m0_31 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_31b t63 di_ecode[0] m0_31 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_32a t64 enb0 m0_32 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_32b t65 di_ecode[0] m0_32 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_33a t66 enb0 m0_33 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_33b t67 di_ecode[0] m0_33 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_34a t68 enb0 m0_34 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_34b t69 di_ecode[0] m0_34 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_35a t70 enb0 m0_35 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_35b t71 di_ecode[0] m0_35 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_36a t72 enb0 m0_36 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_36b t73 di_ecode[0] m0_36 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_37a t74 enb0 m0_37 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_37b t75 di_ecode[0] m0_37 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_38a t76 enb0 m0_38 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_38b t77 di_ecode[0] m0_38 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_39a t78 enb0 m0_39 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_39b t79 di_ecode[0] m0_39 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_40a t80 enb0 m0_40 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_40b t81 di_ecode[0] m0_40 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_41a t82 enb0 m0_41 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_41b t83 di_ecode[0] m0_41 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_42a t84 enb0 m0_42 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_42b t85 di_ecode[0] m0_42 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_43a t86 enb0 m0_43 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_43b t87 di_ecode[0] m0_43 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_44a t88 enb0 m0_44 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_44b t89 di_ecode[0] m0_44 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_45a t90 enb0 m0_45 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_45b t91 di_ecode[0] m0_45 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_46a t92 enb0 m0_46 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_46b t93 di_ecode[0] m0_46 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_47a t94 enb0 m0_47 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_47b t95 di_ecode[0] m0_47 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_48a t96 enb0 m0_48 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_48b t97 di_ecode[0] m0_48 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_49a t98 enb0 m0_49 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_49b t99 di_ecode[0] m0_49 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_50a t100 enb0 m0_50 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_50b t101 di_ecode[0] m0_50 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_51a t102 enb0 m0_51 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_51b t103 di_ecode[0] m0_51 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_52a t104 enb0 m0_52 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_52b t105 di_ecode[0] m0_52 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_53a t106 enb0 m0_53 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_53b t107 di_ecode[0] m0_53 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_54a t108 enb0 m0_54 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_54b t109 di_ecode[0] m0_54 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_55a t110 enb0 m0_55 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_55b t111 di_ecode[0] m0_55 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_56a t112 enb0 m0_56 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_56b t113 di_ecode[0] m0_56 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_57a t114 enb0 m0_57 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_57b t115 di_ecode[0] m0_57 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_58a t116 enb0 m0_58 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_58b t117 di_ecode[0] m0_58 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_59a t118 enb0 m0_59 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_59b t119 di_ecode[0] m0_59 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_60a t120 enb0 m0_60 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_60b t121 di_ecode[0] m0_60 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_61a t122 enb0 m0_61 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_61b t123 di_ecode[0] m0_61 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_62a t124 enb0 m0_62 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_62b t125 di_ecode[0] m0_62 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_63a t126 enb0 m0_63 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0_63b d1 di_ecode[0] m0_63 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_0a m0_0 enb1 m1_0 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_0b m0_1 di_ecode[1] m1_0 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_1a m0_2 enb1 m1_1 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_1b m0_3 di_ecode[1] m1_1 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_2a m0_4 enb1 m1_2 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_2b m0_5 di_ecode[1] m1_2 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_3a m0_6 enb1 m1_3 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_3b m0_7 di_ecode[1] m1_3 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_4a m0_8 enb1 m1_4 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_4b m0_9 di_ecode[1] m1_4 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_5a m0_10 enb1 m1_5 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_5b m0_11 di_ecode[1] m1_5 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_6a m0_12 enb1 m1_6 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_6b m0_13 di_ecode[1] m1_6 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_7a m0_14 enb1 m1_7 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_7b m0_15 di_ecode[1] m1_7 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_8a m0_16 enb1 m1_8 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_8b m0_17 di_ecode[1] m1_8 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_9a m0_18 enb1 m1_9 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_9b m0_19 di_ecode[1] m1_9 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_10a m0_20 enb1 m1_10 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_10b m0_21 di_ecode[1] m1_10 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_11a m0_22 enb1 m1_11 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_11b m0_23 di_ecode[1] m1_11 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_12a m0_24 enb1 m1_12 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_12b m0_25 di_ecode[1] m1_12 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_13a m0_26 enb1 m1_13 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_13b m0_27 di_ecode[1] m1_13 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_14a m0_28 enb1 m1_14 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_14b m0_29 di_ecode[1] m1_14 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_15a m0_30 enb1 m1_15 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_15b m0_31 di_ecode[1] m1_15 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_16a m0_32 enb1 m1_16 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_16b m0_33 di_ecode[1] m1_16 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_17a m0_34 enb1 m1_17 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_17b m0_35 di_ecode[1] m1_17 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_18a m0_36 enb1 m1_18 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_18b m0_37 di_ecode[1] m1_18 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_19a m0_38 enb1 m1_19 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_19b m0_39 di_ecode[1] m1_19 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_20a m0_40 enb1 m1_20 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_20b m0_41 di_ecode[1] m1_20 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_21a m0_42 enb1 m1_21 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_21b m0_43 di_ecode[1] m1_21 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_22a m0_44 enb1 m1_22 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_22b m0_45 di_ecode[1] m1_22 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_23a m0_46 enb1 m1_23 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_23b m0_47 di_ecode[1] m1_23 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_24a m0_48 enb1 m1_24 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_24b m0_49 di_ecode[1] m1_24 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_25a m0_50 enb1 m1_25 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_25b m0_51 di_ecode[1] m1_25 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_26a m0_52 enb1 m1_26 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_26b m0_53 di_ecode[1] m1_26 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_27a m0_54 enb1 m1_27 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_27b m0_55 di_ecode[1] m1_27 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_28a m0_56 enb1 m1_28 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_28b m0_57 di_ecode[1] m1_28 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_29a m0_58 enb1 m1_29 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_29b m0_59 di_ecode[1] m1_29 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_30a m0_60 enb1 m1_30 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_30b m0_61 di_ecode[1] m1_30 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_31a m0_62 enb1 m1_31 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1_31b m0_63 di_ecode[1] m1_31 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_0a m1_0 enb2 m2_0 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_0b m1_1 di_ecode[2] m2_0 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_1a m1_2 enb2 m2_1 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_1b m1_3 di_ecode[2] m2_1 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_2a m1_4 enb2 m2_2 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_2b m1_5 di_ecode[2] m2_2 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_3a m1_6 enb2 m2_3 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_3b m1_7 di_ecode[2] m2_3 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_4a m1_8 enb2 m2_4 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_4b m1_9 di_ecode[2] m2_4 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_5a m1_10 enb2 m2_5 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_5b m1_11 di_ecode[2] m2_5 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_6a m1_12 enb2 m2_6 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_6b m1_13 di_ecode[2] m2_6 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_7a m1_14 enb2 m2_7 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_7b m1_15 di_ecode[2] m2_7 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_8a m1_16 enb2 m2_8 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_8b m1_17 di_ecode[2] m2_8 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_9a m1_18 enb2 m2_9 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_9b m1_19 di_ecode[2] m2_9 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_10a m1_20 enb2 m2_10 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_10b m1_21 di_ecode[2] m2_10 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_11a m1_22 enb2 m2_11 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_11b m1_23 di_ecode[2] m2_11 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_12a m1_24 enb2 m2_12 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_12b m1_25 di_ecode[2] m2_12 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_13a m1_26 enb2 m2_13 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_13b m1_27 di_ecode[2] m2_13 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_14a m1_28 enb2 m2_14 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_14b m1_29 di_ecode[2] m2_14 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_15a m1_30 enb2 m2_15 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2_15b m1_31 di_ecode[2] m2_15 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3_0a m2_0 enb3 m3_0 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3_0b m2_1 di_ecode[3] m3_0 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3_1a m2_2 enb3 m3_1 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3_1b m2_3 di_ecode[3] m3_1 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3_2a m2_4 enb3 m3_2 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3_2b m2_5 di_ecode[3] m3_2 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3_3a m2_6 enb3 m3_3 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3_3b m2_7 di_ecode[3] m3_3 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3_4a m2_8 enb3 m3_4 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3_4b m2_9 di_ecode[3] m3_4 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3_5a m2_10 enb3 m3_5 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3_5b m2_11 di_ecode[3] m3_5 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3_6a m2_12 enb3 m3_6 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3_6b m2_13 di_ecode[3] m3_6 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3_7a m2_14 enb3 m3_7 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3_7b m2_15 di_ecode[3] m3_7 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4_0a m3_0 enb4 m4_0 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4_0b m3_1 di_ecode[4] m4_0 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4_1a m3_2 enb4 m4_1 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4_1b m3_3 di_ecode[4] m4_1 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4_2a m3_4 enb4 m4_2 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4_2b m3_5 di_ecode[4] m4_2 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4_3a m3_6 enb4 m4_3 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4_3b m3_7 di_ecode[4] m4_3 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS5_0a m4_0 enb5 m5_0 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS5_0b m4_1 di_ecode[5] m5_0 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS5_1a m4_2 enb5 m5_1 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS5_1b m4_3 di_ecode[5] m5_1 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS6_0a m5_0 enb6 g2 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS6_0b m5_1 di_ecode[6] g2 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends nosh_ladder
