.model anslo_tt anslo_lna
+ gin=0.0107977
+ cin=4.096569962e-13
+ node_gain=0.953568
+ gm1=0.01623479505
+ gm2=-4.659511804e-13
+ gm3=-0.03562620499
+ gm4=5.094998097e-11
+ gm5=-0.4781291995
+ ibias=0.00117286795
+ rtank=737.8753242
+ ltank=6.190502139e-09
+ ctank=4.832728489e-13
+ noise_density=1.599684088e-22
+ isupply=0.002711636625
+ isleep=3.604454481e-10
+ tau=1.506607448e-07
