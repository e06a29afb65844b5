* ref_dac, written by netlist/ref_dac.py
.subckt ref_dac c0 c1 c2 c3 c4 c5 c6 out vdd vss

* string
Rbot t0 vss {4266.6667*res_scale} ; code 0 at 0.2 of vdd
Rs0 t0 t1 {100*res_scale}
Rs1 t1 t2 {100*res_scale}
Rs2 t2 t3 {100*res_scale}
Rs3 t3 t4 {100*res_scale}
Rs4 t4 t5 {100*res_scale}
Rs5 t5 t6 {100*res_scale}
Rs6 t6 t7 {100*res_scale}
Rs7 t7 t8 {100*res_scale}
Rs8 t8 t9 {100*res_scale}
Rs9 t9 t10 {100*res_scale}
Rs10 t10 t11 {100*res_scale}
Rs11 t11 t12 {100*res_scale}
Rs12 t12 t13 {100*res_scale}
Rs13 t13 t14 {100*res_scale}
Rs14 t14 t15 {100*res_scale}
Rs15 t15 t16 {100*res_scale}
Rs16 t16 t17 {100*res_scale}
Rs17 t17 t18 {100*res_scale}
Rs18 t18 t19 {100*res_scale}
Rs19 t19 t20 {100*res_scale}
Rs20 t20 t21 {100*res_scale}
Rs21 t21 t22 {100*res_scale}
Rs22 t22 t23 {100*res_scale}
Rs23 t23 t24 {100*res_scale}
Rs24 t24 t25 {100*res_scale}
Rs25 t25 t26 {100*res_scale}
Rs26 t26 t27 {100*res_scale}
Rs27 t27 t28 {100*res_scale}
Rs28 t28 t29 {100*res_scale}
Rs29 t29 t30 {100*res_scale}
Rs30 t30 t31 {100*res_scale}
Rs31 t31 t32 {100*res_scale}
Rs32 t32 t33 {100*res_scale}
Rs33 t33 t34 {100*res_scale}
Rs34 t34 t35 {100*res_scale}
Rs35 t35 t36 {100*res_scale}
Rs36 t36 t37 {100*res_scale}
Rs37 t37 t38 {100*res_scale}
Rs38 t38 t39 {100*res_scale}
Rs39 t39 t40 {100*res_scale}
Rs40 t40 t41 {100*res_scale}
Rs41 t41 t42 {100*res_scale}
Rs42 t42 t43 {100*res_scale}
Rs43 t43 t44 {100*res_scale}
Rs44 t44 t45 {100*res_scale}
Rs45 t45 t46 {100*res_scale}
Rs46 t46 t47 {100*res_scale}
Rs47 t47 t48 {100*res_scale}
Rs48 t48 t49 {100*res_scale}
Rs49 t49 t50 {100*res_scale}
Rs50 t50 t51 {100*res_scale}
Rs51 t51 t52 {100*res_scale}
Rs52 t52 t53 {100*res_scale}
Rs53 t53 t54 {100*res_scale}
Rs54 t54 t55 {100*res_scale}
Rs55 t55 t56 {100*res_scale}
Rs56 t56 t57 {100*res_scale}
Rs57 t57 t58 {100*res_scale}
Rs58 t58 t59 {100*res_scale}
Rs59 t59 t60 {100*res_scale}
Rs60 t60 t61 {100*res_scale}
Rs61 t61 t62 {100*res_scale}
Rs62 t62 t63 {100*res_scale}
Rs63 t63 t64 {100*res_scale}
Rs64 t64 t65 {100*res_scale}
Rs65 t65 t66 {100*res_scale}
Rs66 t66 t67 {100*res_scale}
Rs67 t67 t68 {100*res_scale}
Rs68 t68 t69 {100*res_scale}
Rs69 t69 t70 {100*res_scale}
Rs70 t70 t71 {100*res_scale}
Rs71 t71 t72 {100*res_scale}
Rs72 t72 t73 {100*res_scale}
Rs73 t73 t74 {100*res_scale}
Rs74 t74 t75 {100*res_scale}
Rs75 t75 t76 {100*res_scale}
Rs76 t76 t77 {100*res_scale}
Rs77 t77 t78 {100*res_scale}
Rs78 t78 t79 {100*res_scale}
Rs79 t79 t80 {100*res_scale}
Rs80 t80 t81 {100*res_scale}
Rs81 t81 t82 {100*res_scale}
Rs82 t82 t83 {100*res_scale}
Rs83 t83 t84 {100*res_scale}
Rs84 t84 t85 {100*res_scale}
Rs85 t85 t86 {100*res_scale}
Rs86 t86 t87 {100*res_scale}
Rs87 t87 t88 {100*res_scale}
Rs88 t88 t89 {100*res_scale}
Rs89 t89 t90 {100*res_scale}
Rs90 t90 t91 {100*res_scale}
Rs91 t91 t92 {100*res_scale}
Rs92 t92 t93 {100*res_scale}
Rs93 t93 t94 {100*res_scale}
Rs94 t94 t95 {100*res_scale}
Rs95 t95 t96 {100*res_scale}
Rs96 t96 t97 {100*res_scale}
Rs97 t97 t98 {100*res_scale}
Rs98 t98 t99 {100*res_scale}
Rs99 t99 t100 {100*res_scale}
Rs100 t100 t101 {100*res_scale}
Rs101 t101 t102 {100*res_scale}
Rs102 t102 t103 {100*res_scale}
Rs103 t103 t104 {100*res_scale}
Rs104 t104 t105 {100*res_scale}
Rs105 t105 t106 {100*res_scale}
Rs106 t106 t107 {100*res_scale}
Rs107 t107 t108 {100*res_scale}
Rs108 t108 t109 {100*res_scale}
Rs109 t109 t110 {100*res_scale}
Rs110 t110 t111 {100*res_scale}
Rs111 t111 t112 {100*res_scale}
Rs112 t112 t113 {100*res_scale}
Rs113 t113 t114 {100*res_scale}
Rs114 t114 t115 {100*res_scale}
Rs115 t115 t116 {100*res_scale}
Rs116 t116 t117 {100*res_scale}
Rs117 t117 t118 {100*res_scale}
Rs118 t118 t119 {100*res_scale}
Rs119 t119 t120 {100*res_scale}
Rs120 t120 t121 {100*res_scale}
Rs121 t121 t122 {100*res_scale}
Rs122 t122 t123 {100*res_scale}
Rs123 t123 t124 {100*res_scale}
Rs124 t124 t125 {100*res_scale}
Rs125 t125 t126 {100*res_scale}
Rs126 t126 t127 {100*res_scale}
Rtop t127 vdd {4366.6667*res_scale} ; 33 uA at tt

* code complements
Ni0p c0b c0 vdd vdd pmos_lvt l=20n nfin=1
Ni0n c0b c0 vss vss nmos_lvt l=20n nfin=1
Ni1p c1b c1 vdd vdd pmos_lvt l=20n nfin=1
Ni1n c1b c1 vss vss nmos_lvt l=20n nfin=1
Ni2p c2b c2 vdd vdd pmos_lvt l=20n nfin=1
Ni2n c2b c2 vss vss nmos_lvt l=20n nfin=1
Ni3p c3b c3 vdd vdd pmos_lvt l=20n nfin=1
Ni3n c3b c3 vss vss nmos_lvt l=20n nfin=1
Ni4p c4b c4 vdd vdd pmos_lvt l=20n nfin=1
Ni4n c4b c4 vss vss nmos_lvt l=20n nfin=1
Ni5p c5b c5 vdd vdd pmos_lvt l=20n nfin=1
Ni5n c5b c5 vss vss nmos_lvt l=20n nfin=1
Ni6p c6b c6 vdd vdd pmos_lvt l=20n nfin=1
Ni6n c6b c6 vss vss nmos_lvt l=20n nfin=1

* c0 c1 decode, one-hot high for the nmos half and low for the pmos half
Nh0pa h0m c0 vdd vdd pmos_lvt l=20n nfin=1
Nh0pb h0 c1 h0m vdd pmos_lvt l=20n nfin=1
Nh0na h0 c0 vss vss nmos_lvt l=20n nfin=1
Nh0nb h0 c1 vss vss nmos_lvt l=20n nfin=1
Nh1pa h1m c0b vdd vdd pmos_lvt l=20n nfin=1
Nh1pb h1 c1 h1m vdd pmos_lvt l=20n nfin=1
Nh1na h1 c0b vss vss nmos_lvt l=20n nfin=1
Nh1nb h1 c1 vss vss nmos_lvt l=20n nfin=1
Nh2pa h2m c0 vdd vdd pmos_lvt l=20n nfin=1
Nh2pb h2 c1b h2m vdd pmos_lvt l=20n nfin=1
Nh2na h2 c0 vss vss nmos_lvt l=20n nfin=1
Nh2nb h2 c1b vss vss nmos_lvt l=20n nfin=1
Nh3pa h3m c0b vdd vdd pmos_lvt l=20n nfin=1
Nh3pb h3 c1b h3m vdd pmos_lvt l=20n nfin=1
Nh3na h3 c0b vss vss nmos_lvt l=20n nfin=1
Nh3nb h3 c1b vss vss nmos_lvt l=20n nfin=1
Nl0p l0 h0 vdd vdd pmos_lvt l=20n nfin=1
Nl0n l0 h0 vss vss nmos_lvt l=20n nfin=1
Nl1p l1 h1 vdd vdd pmos_lvt l=20n nfin=1
Nl1n l1 h1 vss vss nmos_lvt l=20n nfin=1
Nl2p l2 h2 vdd vdd pmos_lvt l=20n nfin=1
Nl2n l2 h2 vss vss nmos_lvt l=20n nfin=1
Nl3p l3 h3 vdd vdd pmos_lvt l=20n nfin=1
Nl3n l3 h3 vss vss nmos_lvt l=20n nfin=1

* tap switches
* nmos switches pass the lower half of the span and pmos the upper half, so no switch needs a complementary partner
Nt0 t0 h0 n2_0 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt1 t1 h1 n2_0 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt2 t2 h2 n2_0 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt3 t3 h3 n2_0 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt4 t4 h0 n2_1 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt5 t5 h1 n2_1 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt6 t6 h2 n2_1 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt7 t7 h3 n2_1 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt8 t8 h0 n2_2 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt9 t9 h1 n2_2 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt10 t10 h2 n2_2 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt11 t11 h3 n2_2 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt12 t12 h0 n2_3 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt13 t13 h1 n2_3 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt14 t14 h2 n2_3 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt15 t15 h3 n2_3 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt16 t16 h0 n2_4 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt17 t17 h1 n2_4 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt18 t18 h2 n2_4 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt19 t19 h3 n2_4 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt20 t20 h0 n2_5 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt21 t21 h1 n2_5 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt22 t22 h2 n2_5 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt23 t23 h3 n2_5 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt24 t24 h0 n2_6 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt25 t25 h1 n2_6 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt26 t26 h2 n2_6 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt27 t27 h3 n2_6 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt28 t28 h0 n2_7 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt29 t29 h1 n2_7 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt30 t30 h2 n2_7 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt31 t31 h3 n2_7 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt32 t32 h0 n2_8 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt33 t33 h1 n2_8 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt34 t34 h2 n2_8 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt35 t35 h3 n2_8 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt36 t36 h0 n2_9 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt37 t37 h1 n2_9 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt38 t38 h2 n2_9 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt39 t39 h3 n2_9 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt40 t40 h0 n2_10 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt41 t41 h1 n2_10 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt42 t42 h2 n2_10 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt43 t43 h3 n2_10 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt44 t44 h0 n2_11 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt45 t45 h1 n2_11 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt46 t46 h2 n2_11 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt47 t47 h3 n2_11 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt48 t48 h0 n2_12 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt49 t49 h1 n2_12 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt50 t50 h2 n2_12 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt51 t51 h3 n2_12 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt52 t52 h0 n2_13 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt53 t53 h1 n2_13 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt54 t54 h2 n2_13 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt55 t55 h3 n2_13 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt56 t56 h0 n2_14 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt57 t57 h1 n2_14 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt58 t58 h2 n2_14 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt59 t59 h3 n2_14 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt60 t60 h0 n2_15 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt61 t61 h1 n2_15 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt62 t62 h2 n2_15 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt63 t63 h3 n2_15 vss nmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt64 t64 l0 n2_16 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt65 t65 l1 n2_16 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt66 t66 l2 n2_16 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt67 t67 l3 n2_16 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt68 t68 l0 n2_17 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt69 t69 l1 n2_17 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt70 t70 l2 n2_17 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt71 t71 l3 n2_17 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt72 t72 l0 n2_18 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt73 t73 l1 n2_18 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt74 t74 l2 n2_18 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt75 t75 l3 n2_18 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt76 t76 l0 n2_19 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt77 t77 l1 n2_19 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt78 t78 l2 n2_19 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt79 t79 l3 n2_19 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt80 t80 l0 n2_20 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt81 t81 l1 n2_20 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt82 t82 l2 n2_20 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt83 t83 l3 n2_20 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt84 t84 l0 n2_21 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt85 t85 l1 n2_21 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt86 t86 l2 n2_21 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt87 t87 l3 n2_21 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt88 t88 l0 n2_22 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt89 t89 l1 n2_22 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt90 t90 l2 n2_22 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt91 t91 l3 n2_22 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt92 t92 l0 n2_23 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt93 t93 l1 n2_23 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt94 t94 l2 n2_23 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt95 t95 l3 n2_23 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt96 t96 l0 n2_24 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt97 t97 l1 n2_24 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt98 t98 l2 n2_24 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt99 t99 l3 n2_24 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt100 t100 l0 n2_25 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt101 t101 l1 n2_25 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt102 t102 l2 n2_25 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt103 t103 l3 n2_25 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt104 t104 l0 n2_26 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt105 t105 l1 n2_26 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt106 t106 l2 n2_26 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt107 t107 l3 n2_26 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt108 t108 l0 n2_27 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt109 t109 l1 n2_27 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt110 t110 l2 n2_27 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt111 t111 l3 n2_27 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt112 t112 l0 n2_28 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt113 t113 l1 n2_28 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt114 t114 l2 n2_28 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt115 t115 l3 n2_28 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt116 t116 l0 n2_29 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt117 t117 l1 n2_29 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt118 t118 l2 n2_29 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt119 t119 l3 n2_29 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt120 t120 l0 n2_30 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt121 t121 l1 n2_30 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt122 t122 l2 n2_30 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt123 t123 l3 n2_30 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt124 t124 l0 n2_31 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt125 t125 l1 n2_31 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt126 t126 l2 n2_31 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale
Nt127 t127 l3 n2_31 vdd pmos_lvt l=20n nfin=8 ; settling at mid-scale

* tree level c2
Ns2_0 n2_0 c2b n3_0 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_1 n2_1 c2 n3_0 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_2 n2_2 c2b n3_1 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_3 n2_3 c2 n3_1 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_4 n2_4 c2b n3_2 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_5 n2_5 c2 n3_2 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_6 n2_6 c2b n3_3 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_7 n2_7 c2 n3_3 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_8 n2_8 c2b n3_4 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_9 n2_9 c2 n3_4 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_10 n2_10 c2b n3_5 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_11 n2_11 c2 n3_5 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_12 n2_12 c2b n3_6 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_13 n2_13 c2 n3_6 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_14 n2_14 c2b n3_7 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_15 n2_15 c2 n3_7 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_16 n2_16 c2 n3_8 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_17 n2_17 c2b n3_8 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_18 n2_18 c2 n3_9 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_19 n2_19 c2b n3_9 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_20 n2_20 c2 n3_10 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_21 n2_21 c2b n3_10 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_22 n2_22 c2 n3_11 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_23 n2_23 c2b n3_11 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_24 n2_24 c2 n3_12 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_25 n2_25 c2b n3_12 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_26 n2_26 c2 n3_13 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_27 n2_27 c2b n3_13 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_28 n2_28 c2 n3_14 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_29 n2_29 c2b n3_14 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_30 n2_30 c2 n3_15 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns2_31 n2_31 c2b n3_15 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale

* tree level c3
Ns3_0 n3_0 c3b n4_0 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns3_1 n3_1 c3 n4_0 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns3_2 n3_2 c3b n4_1 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns3_3 n3_3 c3 n4_1 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns3_4 n3_4 c3b n4_2 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns3_5 n3_5 c3 n4_2 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns3_6 n3_6 c3b n4_3 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns3_7 n3_7 c3 n4_3 vss nmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns3_8 n3_8 c3 n4_4 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns3_9 n3_9 c3b n4_4 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns3_10 n3_10 c3 n4_5 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns3_11 n3_11 c3b n4_5 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns3_12 n3_12 c3 n4_6 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns3_13 n3_13 c3b n4_6 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns3_14 n3_14 c3 n4_7 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale
Ns3_15 n3_15 c3b n4_7 vdd pmos_lvt l=20n nfin=16 ; settling at mid-scale

* tree level c4
Ns4_0 n4_0 c4b n5_0 vss nmos_lvt l=20n nfin=32 ; settling at mid-scale
Ns4_1 n4_1 c4 n5_0 vss nmos_lvt l=20n nfin=32 ; settling at mid-scale
Ns4_2 n4_2 c4b n5_1 vss nmos_lvt l=20n nfin=32 ; settling at mid-scale
Ns4_3 n4_3 c4 n5_1 vss nmos_lvt l=20n nfin=32 ; settling at mid-scale
Ns4_4 n4_4 c4 n5_2 vdd pmos_lvt l=20n nfin=32 ; settling at mid-scale
Ns4_5 n4_5 c4b n5_2 vdd pmos_lvt l=20n nfin=32 ; settling at mid-scale
Ns4_6 n4_6 c4 n5_3 vdd pmos_lvt l=20n nfin=32 ; settling at mid-scale
Ns4_7 n4_7 c4b n5_3 vdd pmos_lvt l=20n nfin=32 ; settling at mid-scale

* tree level c5
Ns5_0 n5_0 c5b n6_0 vss nmos_lvt l=20n nfin=32 ; settling at mid-scale
Ns5_1 n5_1 c5 n6_0 vss nmos_lvt l=20n nfin=32 ; settling at mid-scale
Ns5_2 n5_2 c5 n6_1 vdd pmos_lvt l=20n nfin=32 ; settling at mid-scale
Ns5_3 n5_3 c5b n6_1 vdd pmos_lvt l=20n nfin=32 ; settling at mid-scale

* tree level c6
Ns6_0 n6_0 c6b out vss nmos_lvt l=20n nfin=64 ; settling at mid-scale
Ns6_1 n6_1 c6b out vdd pmos_lvt l=20n nfin=64 ; settling at mid-scale

* decoupling
Cdec out vss {180f*cap_scale} ; slicer kickback under 2 mV at ff

* wire loads
Cwt0 t0 vss {0.15f*cap_scale*wire_scale}
Cwt1 t1 vss {0.15f*cap_scale*wire_scale}
Cwt2 t2 vss {0.15f*cap_scale*wire_scale}
Cwt3 t3 vss {0.15f*cap_scale*wire_scale}
Cwt4 t4 vss {0.15f*cap_scale*wire_scale}
Cwt5 t5 vss {0.15f*cap_scale*wire_scale}
Cwt6 t6 vss {0.15f*cap_scale*wire_scale}
Cwt7 t7 vss {0.15f*cap_scale*wire_scale}
Cwt8 t8 vss {0.15f*cap_scale*wire_scale}
Cwt9 t9 vss {0.15f*cap_scale*wire_scale}
Cwt10 t10 vss {0.15f*cap_scale*wire_scale}
Cwt11 t11 vss {0.15f*cap_scale*wire_scale}
Cwt12 t12 vss {0.15f*cap_scale*wire_scale}
Cwt13 t13 vss {0.15f*cap_scale*wire_scale}
Cwt14 t14 vss {0.15f*cap_scale*wire_scale}
Cwt15 t15 vss {0.15f*cap_scale*wire_scale}
Cwt16 t16 vss {0.15f*cap_scale*wire_scale}
Cwt17 t17 vss {0.15f*cap_scale*wire_scale}
Cwt18 t18 vss {0.15f*cap_scale*wire_scale}
Cwt19 t19 vss {0.15f*cap_scale*wire_scale}
Cwt20 t20 vss {0.15f*cap_scale*wire_scale}
Cwt21 t21 vss {0.15f*cap_scale*wire_scale}
Cwt22 t22 vss {0.15f*cap_scale*wire_scale}
Cwt23 t23 vss {0.15f*cap_scale*wire_scale}
Cwt24 t24 vss {0.15f*cap_scale*wire_scale}
Cwt25 t25 vss {0.15f*cap_scale*wire_scale}
Cwt26 t26 vss {0.15f*cap_scale*wire_scale}
Cwt27 t27 vss {0.15f*cap_scale*wire_scale}
Cwt28 t28 vss {0.15f*cap_scale*wire_scale}
Cwt29 t29 vss {0.15f*cap_scale*wire_scale}
Cwt30 t30 vss {0.15f*cap_scale*wire_scale}
Cwt31 t31 vss {0.15f*cap_scale*wire_scale}
Cwt32 t32 vss {0.15f*cap_scale*wire_scale}
Cwt33 t33 vss {0.15f*cap_scale*wire_scale}
Cwt34 t34 vss {0.15f*cap_scale*wire_scale}
Cwt35 t35 vss {0.15f*cap_scale*wire_scale}
Cwt36 t36 vss {0.15f*cap_scale*wire_scale}
Cwt37 t37 vss {0.15f*cap_scale*wire_scale}
Cwt38 t38 vss {0.15f*cap_scale*wire_scale}
Cwt39 t39 vss {0.15f*cap_scale*wire_scale}
Cwt40 t40 vss {0.15f*cap_scale*wire_scale}
Cwt41 t41 vss {0.15f*cap_scale*wire_scale}
Cwt42 t42 vss {0.15f*cap_scale*wire_scale}
Cwt43 t43 vss {0.15f*cap_scale*wire_scale}
Cwt44 t44 vss {0.15f*cap_scale*wire_scale}
Cwt45 t45 vss {0.15f*cap_scale*wire_scale}
Cwt46 t46 vss {0.15f*cap_scale*wire_scale}
Cwt47 t47 vss {0.15f*cap_scale*wire_scale}
Cwt48 t48 vss {0.15f*cap_scale*wire_scale}
Cwt49 t49 vss {0.15f*cap_scale*wire_scale}
Cwt50 t50 vss {0.15f*cap_scale*wire_scale}
Cwt51 t51 vss {0.15f*cap_scale*wire_scale}
Cwt52 t52 vss {0.15f*cap_scale*wire_scale}
Cwt53 t53 vss {0.15f*cap_scale*wire_scale}
Cwt54 t54 vss {0.15f*cap_scale*wire_scale}
Cwt55 t55 vss {0.15f*cap_scale*wire_scale}
Cwt56 t56 vss {0.15f*cap_scale*wire_scale}
Cwt57 t57 vss {0.15f*cap_scale*wire_scale}
Cwt58 t58 vss {0.15f*cap_scale*wire_scale}
Cwt59 t59 vss {0.15f*cap_scale*wire_scale}
Cwt60 t60 vss {0.15f*cap_scale*wire_scale}
Cwt61 t61 vss {0.15f*cap_scale*wire_scale}
Cwt62 t62 vss {0.15f*cap_scale*wire_scale}
Cwt63 t63 vss {0.15f*cap_scale*wire_scale}
Cwt64 t64 vss {0.15f*cap_scale*wire_scale}
Cwt65 t65 vss {0.15f*cap_scale*wire_scale}
Cwt66 t66 vss {0.15f*cap_scale*wire_scale}
Cwt67 t67 vss {0.15f*cap_scale*wire_scale}
Cwt68 t68 vss {0.15f*cap_scale*wire_scale}
Cwt69 t69 vss {0.15f*cap_scale*wire_scale}
Cwt70 t70 vss {0.15f*cap_scale*wire_scale}
Cwt71 t71 vss {0.15f*cap_scale*wire_scale}
Cwt72 t72 vss {0.15f*cap_scale*wire_scale}
Cwt73 t73 vss {0.15f*cap_scale*wire_scale}
Cwt74 t74 vss {0.15f*cap_scale*wire_scale}
Cwt75 t75 vss {0.15f*cap_scale*wire_scale}
Cwt76 t76 vss {0.15f*cap_scale*wire_scale}
Cwt77 t77 vss {0.15f*cap_scale*wire_scale}
Cwt78 t78 vss {0.15f*cap_scale*wire_scale}
Cwt79 t79 vss {0.15f*cap_scale*wire_scale}
Cwt80 t80 vss {0.15f*cap_scale*wire_scale}
Cwt81 t81 vss {0.15f*cap_scale*wire_scale}
Cwt82 t82 vss {0.15f*cap_scale*wire_scale}
Cwt83 t83 vss {0.15f*cap_scale*wire_scale}
Cwt84 t84 vss {0.15f*cap_scale*wire_scale}
Cwt85 t85 vss {0.15f*cap_scale*wire_scale}
Cwt86 t86 vss {0.15f*cap_scale*wire_scale}
Cwt87 t87 vss {0.15f*cap_scale*wire_scale}
Cwt88 t88 vss {0.15f*cap_scale*wire_scale}
Cwt89 t89 vss {0.15f*cap_scale*wire_scale}
Cwt90 t90 vss {0.15f*cap_scale*wire_scale}
Cwt91 t91 vss {0.15f*cap_scale*wire_scale}
Cwt92 t92 vss {0.15f*cap_scale*wire_scale}
Cwt93 t93 vss {0.15f*cap_scale*wire_scale}
Cwt94 t94 vss {0.15f*cap_scale*wire_scale}
Cwt95 t95 vss {0.15f*cap_scale*wire_scale}
Cwt96 t96 vss {0.15f*cap_scale*wire_scale}
Cwt97 t97 vss {0.15f*cap_scale*wire_scale}
Cwt98 t98 vss {0.15f*cap_scale*wire_scale}
Cwt99 t99 vss {0.15f*cap_scale*wire_scale}
Cwt100 t100 vss {0.15f*cap_scale*wire_scale}
Cwt101 t101 vss {0.15f*cap_scale*wire_scale}
Cwt102 t102 vss {0.15f*cap_scale*wire_scale}
Cwt103 t103 vss {0.15f*cap_scale*wire_scale}
Cwt104 t104 vss {0.15f*cap_scale*wire_scale}
Cwt105 t105 vss {0.15f*cap_scale*wire_scale}
Cwt106 t106 vss {0.15f*cap_scale*wire_scale}
Cwt107 t107 vss {0.15f*cap_scale*wire_scale}
Cwt108 t108 vss {0.15f*cap_scale*wire_scale}
Cwt109 t109 vss {0.15f*cap_scale*wire_scale}
Cwt110 t110 vss {0.15f*cap_scale*wire_scale}
Cwt111 t111 vss {0.15f*cap_scale*wire_scale}
Cwt112 t112 vss {0.15f*cap_scale*wire_scale}
Cwt113 t113 vss {0.15f*cap_scale*wire_scale}
Cwt114 t114 vss {0.15f*cap_scale*wire_scale}
Cwt115 t115 vss {0.15f*cap_scale*wire_scale}
Cwt116 t116 vss {0.15f*cap_scale*wire_scale}
Cwt117 t117 vss {0.15f*cap_scale*wire_scale}
Cwt118 t118 vss {0.15f*cap_scale*wire_scale}
Cwt119 t119 vss {0.15f*cap_scale*wire_scale}
Cwt120 t120 vss {0.15f*cap_scale*wire_scale}
Cwt121 t121 vss {0.15f*cap_scale*wire_scale}
Cwt122 t122 vss {0.15f*cap_scale*wire_scale}
Cwt123 t123 vss {0.15f*cap_scale*wire_scale}
Cwt124 t124 vss {0.15f*cap_scale*wire_scale}
Cwt125 t125 vss {0.15f*cap_scale*wire_scale}
Cwt126 t126 vss {0.15f*cap_scale*wire_scale}
Cwt127 t127 vss {0.15f*cap_scale*wire_scale}
Cwc0b c0b vss {0.15f*cap_scale*wire_scale}
Cwc1b c1b vss {0.15f*cap_scale*wire_scale}
Cwc2b c2b vss {0.15f*cap_scale*wire_scale}
Cwc3b c3b vss {0.15f*cap_scale*wire_scale}
Cwc4b c4b vss {0.15f*cap_scale*wire_scale}
Cwc5b c5b vss {0.15f*cap_scale*wire_scale}
Cwc6b c6b vss {0.15f*cap_scale*wire_scale}
Cwh0 h0 vss {0.15f*cap_scale*wire_scale}
Cwh1 h1 vss {0.15f*cap_scale*wire_scale}
Cwh2 h2 vss {0.15f*cap_scale*wire_scale}
Cwh3 h3 vss {0.15f*cap_scale*wire_scale}
Cwh0m h0m vss {0.15f*cap_scale*wire_scale}
Cwh1m h1m vss {0.15f*cap_scale*wire_scale}
Cwh2m h2m vss {0.15f*cap_scale*wire_scale}
Cwh3m h3m vss {0.15f*cap_scale*wire_scale}
Cwl0 l0 vss {0.15f*cap_scale*wire_scale}
Cwl1 l1 vss {0.15f*cap_scale*wire_scale}
Cwl2 l2 vss {0.15f*cap_scale*wire_scale}
Cwl3 l3 vss {0.15f*cap_scale*wire_scale}
Cwn2_0 n2_0 vss {0.15f*cap_scale*wire_scale}
Cwn2_1 n2_1 vss {0.15f*cap_scale*wire_scale}
Cwn2_2 n2_2 vss {0.15f*cap_scale*wire_scale}
Cwn2_3 n2_3 vss {0.15f*cap_scale*wire_scale}
Cwn2_4 n2_4 vss {0.15f*cap_scale*wire_scale}
Cwn2_5 n2_5 vss {0.15f*cap_scale*wire_scale}
Cwn2_6 n2_6 vss {0.15f*cap_scale*wire_scale}
Cwn2_7 n2_7 vss {0.15f*cap_scale*wire_scale}
Cwn2_8 n2_8 vss {0.15f*cap_scale*wire_scale}
Cwn2_9 n2_9 vss {0.15f*cap_scale*wire_scale}
Cwn2_10 n2_10 vss {0.15f*cap_scale*wire_scale}
Cwn2_11 n2_11 vss {0.15f*cap_scale*wire_scale}
Cwn2_12 n2_12 vss {0.15f*cap_scale*wire_scale}
Cwn2_13 n2_13 vss {0.15f*cap_scale*wire_scale}
Cwn2_14 n2_14 vss {0.15f*cap_scale*wire_scale}
Cwn2_15 n2_15 vss {0.15f*cap_scale*wire_scale}
Cwn2_16 n2_16 vss {0.15f*cap_scale*wire_scale}
Cwn2_17 n2_17 vss {0.15f*cap_scale*wire_scale}
Cwn2_18 n2_18 vss {0.15f*cap_scale*wire_scale}
Cwn2_19 n2_19 vss {0.15f*cap_scale*wire_scale}
Cwn2_20 n2_20 vss {0.15f*cap_scale*wire_scale}
Cwn2_21 n2_21 vss {0.15f*cap_scale*wire_scale}
Cwn2_22 n2_22 vss {0.15f*cap_scale*wire_scale}
Cwn2_23 n2_23 vss {0.15f*cap_scale*wire_scale}
Cwn2_24 n2_24 vss {0.15f*cap_scale*wire_scale}
Cwn2_25 n2_25 vss {0.15f*cap_scale*wire_scale}
Cwn2_26 n2_26 vss {0.15f*cap_scale*wire_scale}
Cwn2_27 n2_27 vss {0.15f*cap_scale*wire_scale}
Cwn2_28 n2_28 vss {0.15f*cap_scale*wire_scale}
Cwn2_29 n2_29 vss {0.15f*cap_scale*wire_scale}
Cwn2_30 n2_30 vss {0.15f*cap_scale*wire_scale}
Cwn2_31 n2_31 vss {0.15f*cap_scale*wire_scale}
Cwn3_0 n3_0 vss {0.15f*cap_scale*wire_scale}
Cwn3_1 n3_1 vss {0.15f*cap_scale*wire_scale}
Cwn3_2 n3_2 vss {0.15f*cap_scale*wire_scale}
Cwn3_3 n3_3 vss {0.15f*cap_scale*wire_scale}
Cwn3_4 n3_4 vss {0.15f*cap_scale*wire_scale}
Cwn3_5 n3_5 vss {0.15f*cap_scale*wire_scale}
Cwn3_6 n3_6 vss {0.15f*cap_scale*wire_scale}
Cwn3_7 n3_7 vss {0.15f*cap_scale*wire_scale}
Cwn3_8 n3_8 vss {0.15f*cap_scale*wire_scale}
Cwn3_9 n3_9 vss {0.15f*cap_scale*wire_scale}
Cwn3_10 n3_10 vss {0.15f*cap_scale*wire_scale}
Cwn3_11 n3_11 vss {0.15f*cap_scale*wire_scale}
Cwn3_12 n3_12 vss {0.15f*cap_scale*wire_scale}
Cwn3_13 n3_13 vss {0.15f*cap_scale*wire_scale}
Cwn3_14 n3_14 vss {0.15f*cap_scale*wire_scale}
Cwn3_15 n3_15 vss {0.15f*cap_scale*wire_scale}
Cwn4_0 n4_0 vss {0.15f*cap_scale*wire_scale}
Cwn4_1 n4_1 vss {0.15f*cap_scale*wire_scale}
Cwn4_2 n4_2 vss {0.15f*cap_scale*wire_scale}
Cwn4_3 n4_3 vss {0.15f*cap_scale*wire_scale}
Cwn4_4 n4_4 vss {0.15f*cap_scale*wire_scale}
Cwn4_5 n4_5 vss {0.15f*cap_scale*wire_scale}
Cwn4_6 n4_6 vss {0.15f*cap_scale*wire_scale}
Cwn4_7 n4_7 vss {0.15f*cap_scale*wire_scale}
Cwn5_0 n5_0 vss {0.15f*cap_scale*wire_scale}
Cwn5_1 n5_1 vss {0.15f*cap_scale*wire_scale}
Cwn5_2 n5_2 vss {0.15f*cap_scale*wire_scale}
Cwn5_3 n5_3 vss {0.15f*cap_scale*wire_scale}
Cwn6_0 n6_0 vss {0.15f*cap_scale*wire_scale}
Cwn6_1 n6_1 vss {0.15f*cap_scale*wire_scale}
Cwout out vss {0.15f*cap_scale*wire_scale}
.ends
