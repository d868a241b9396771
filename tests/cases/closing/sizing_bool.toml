# Candidate sizes with l16 given as a boolean
w1 = 4.35
l1 = 17.5
w3 = 5
l3 = 19
wp = 25
lp = 20
wn = 0.9
ln = 20.2
w15 = 41
w16 = 0.5
l16 = true
