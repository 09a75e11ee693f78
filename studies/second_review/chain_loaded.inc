* 19-device chain, node capacitance and dc inputs for the vg loop decks

* chain
X1 n1 vg n2 vdd sg13_lv_pmos w=2u l=4u ng=1
X2 n2 vg n3 vdd sg13_lv_pmos w=2u l=4u ng=1
X3 n3 vg n4 vdd sg13_lv_pmos w=2u l=4u ng=1
X4 n4 vg n5 vdd sg13_lv_pmos w=2u l=4u ng=1
X5 n5 vg n6 vdd sg13_lv_pmos w=2u l=4u ng=1
X6 n6 vg n7 vdd sg13_lv_pmos w=2u l=4u ng=1
X7 n7 vg n8 vdd sg13_lv_pmos w=2u l=4u ng=1
X8 n8 vg n9 vdd sg13_lv_pmos w=2u l=4u ng=1
X9 n9 vg n10 vdd sg13_lv_pmos w=2u l=4u ng=1
X10 n10 vg n11 vdd sg13_lv_pmos w=2u l=4u ng=1
X11 n11 vg n12 vdd sg13_lv_pmos w=2u l=4u ng=1
X12 n12 vg n13 vdd sg13_lv_pmos w=2u l=4u ng=1
X13 n13 vg n14 vdd sg13_lv_pmos w=2u l=4u ng=1
X14 n14 vg n15 vdd sg13_lv_pmos w=2u l=4u ng=1
X15 n15 vg n16 vdd sg13_lv_pmos w=2u l=4u ng=1
X16 n16 vg n17 vdd sg13_lv_pmos w=2u l=4u ng=1
X17 n17 vg n18 vdd sg13_lv_pmos w=2u l=4u ng=1
X18 n18 vg n19 vdd sg13_lv_pmos w=2u l=4u ng=1
X19 n19 vg n20 vdd sg13_lv_pmos w=2u l=4u ng=1

* photodiode or bare-node capacitance
C2 n2 0 {cnode}
C3 n3 0 {cnode}
C4 n4 0 {cnode}
C5 n5 0 {cnode}
C6 n6 0 {cnode}
C7 n7 0 {cnode}
C8 n8 0 {cnode}
C9 n9 0 {cnode}
C10 n10 0 {cnode}
C11 n11 0 {cnode}
C12 n12 0 {cnode}
C13 n13 0 {cnode}
C14 n14 0 {cnode}
C15 n15 0 {cnode}
C16 n16 0 {cnode}
C17 n17 0 {cnode}
C18 n18 0 {cnode}
C19 n19 0 {cnode}

* dc input on node k
I2 n2 0 {(k==2)*iin}
I3 n3 0 {(k==3)*iin}
I4 n4 0 {(k==4)*iin}
I5 n5 0 {(k==5)*iin}
I6 n6 0 {(k==6)*iin}
I7 n7 0 {(k==7)*iin}
I8 n8 0 {(k==8)*iin}
I9 n9 0 {(k==9)*iin}
I10 n10 0 {(k==10)*iin}
I11 n11 0 {(k==11)*iin}
I12 n12 0 {(k==12)*iin}
I13 n13 0 {(k==13)*iin}
I14 n14 0 {(k==14)*iin}
I15 n15 0 {(k==15)*iin}
I16 n16 0 {(k==16)*iin}
I17 n17 0 {(k==17)*iin}
I18 n18 0 {(k==18)*iin}
I19 n19 0 {(k==19)*iin}
