# Floating resistor sizes without w15
w1 = 3.95
l1 = 17
w3 = 2
l3 = 20
wp = 30
lp = 18
wn = 1.15
ln = 18
w16 = 0.42
l16 = 20
