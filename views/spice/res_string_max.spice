* res_string_max: 64 segments of res_xhigh_po w=5.73 l=1000 with a dummy at each end
.subckt res_string_max a b t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 sub
XR1 a t1 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR2 t1 t2 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR3 t2 t3 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR4 t3 t4 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR5 t4 t5 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR6 t5 t6 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR7 t6 t7 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR8 t7 t8 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR9 t8 t9 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR10 t9 t10 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR11 t10 t11 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR12 t11 t12 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR13 t12 t13 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR14 t13 t14 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR15 t14 t15 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR16 t15 t16 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR17 t16 t17 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR18 t17 t18 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR19 t18 t19 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR20 t19 t20 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR21 t20 t21 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR22 t21 t22 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR23 t22 t23 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR24 t23 t24 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR25 t24 t25 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR26 t25 t26 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR27 t26 t27 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR28 t27 t28 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR29 t28 t29 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR30 t29 t30 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR31 t30 t31 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR32 t31 t32 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR33 t32 t33 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR34 t33 t34 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR35 t34 t35 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR36 t35 t36 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR37 t36 t37 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR38 t37 t38 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR39 t38 t39 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR40 t39 t40 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR41 t40 t41 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR42 t41 t42 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR43 t42 t43 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR44 t43 t44 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR45 t44 t45 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR46 t45 t46 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR47 t46 t47 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR48 t47 t48 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR49 t48 t49 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR50 t49 t50 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR51 t50 t51 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR52 t51 t52 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR53 t52 t53 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR54 t53 t54 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR55 t54 t55 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR56 t55 t56 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR57 t56 t57 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR58 t57 t58 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR59 t58 t59 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR60 t59 t60 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR61 t60 t61 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR62 t61 t62 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR63 t62 t63 sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XR64 t63 b sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XD1 sub sub sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
XD2 sub sub sub sky130_fd_pr__res_xhigh_po_5p73 l=1000
.ends res_string_max
