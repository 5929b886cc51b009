# cf2 attempt 2: pairs 3x, push-pull twice its driver diode, X capacitor 6x over the triode zero, no dummy; cf1 and cf3 as on main
ib = 10.0
nb = [2.02, 2.0]
nb_nf = 5
pb = [4.02, 2.0]
pb_nf = 2
tail_nf = 12
src_nf = 2
ptail_nf = 8
a = [10.16, 1.0, 4]
an = [10.03, 1.0, 2]
anc = [9.96, 0.5, 2]
p = [3.98, 2.0, 2]
n = [2.49, 2.0, 2]
pm = [3.98, 2.0, 2]
nm = [2.49, 2.0, 2]
diode_nf = 2
pc = [8.0, 1.0, 1]
nc = [8.06, 1.0, 1]
vcp = [0.58, 4.0]
vcn = [0.66, 4.0]
pc2 = [4.02, 0.5, 1]
vcp2 = [0.49, 6.0]
nc2 = [3.98, 1.0, 1]
cx = [10.0, 10.0, 3]
cz = [1.0, 1.0, 1]
sw = [0.42, 0.5]
rz = [2.6, 1.0, 1]

[cf2]
pairs = 3
diode_nf = 1
cx_nf = 18
rz = [4.1, 1.0, 2]
dummy = false
