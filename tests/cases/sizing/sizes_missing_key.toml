# Floating resistor sizes without w15
w1 = 3.95
l1 = 17
wf = 4
lf = 20
wnd = 1
lnd = 4
wndc = 4
lndc = 4
wpc = 20
lpc = 20
wp = 240
lp = 8
wpk = 16
lpk = 1
wn = 5
ln = 20
wnk = 10
lnk = 4
w16 = 0.42
l16 = 20
w33 = 4
w34 = 2
l34 = 4
w35 = 0.42
l35 = 20
w25 = 0.42
l25 = 6
w26 = 0.42
l26 = 20
