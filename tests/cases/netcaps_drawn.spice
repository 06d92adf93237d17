* netcaps case: the cell as a layout extraction gives it, beside another cell
*
* Hand answers. Taken, both nets known to the schematic or ground:
*   c1 a-vss 10 fF, c2 mid-b 2.5 fF (written 2.5e-15), c4 b-0 0.5 fF
*   (written 0.5F), C5 A-MID 1.25 fF (upper case, on a continuation line):
*   caps_taken = 4, c_taken_ff = 14.25
* Left, a net only the layout has: c3 b-a_1_2# 3 fF, c6 vss-vsubs 4 fF:
*   caps_left = 2, c_left_ff = 7
.subckt other x y
r1 x y 1k
.ends other
.subckt cell a b vss
x0 mid a vss vss nmos_unit w=0.5u l=0.13u
x1 mid a vss vss nmos_unit w=0.5u l=0.13u
c1 a vss 10f
c2 mid b 2.5e-15
c3 b a_1_2# 3f
c4 b 0 0.5F
C5 A
+ MID 1.25fF
c6 vss vsubs 4f
.ends cell
