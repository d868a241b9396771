"""SKY130 drawing rules for the 5 V devices"""

KIT = "sky130"

# Manufacturing grid (nm)
GRID = 5

# Devices the library draws, with their diffusion, contact and well layers
DEVICES = {
    "sky130_fd_pr__nfet_g5v0d10v5": {
        "gate": "mvnfet", "diff": "mvndiff", "diffc": "mvndiffc", "polarity": "n",
    },
    "sky130_fd_pr__pfet_g5v0d10v5": {
        "gate": "mvpfet", "diff": "mvpdiff", "diffc": "mvpdiffc", "polarity": "p",
    },
}

# Shortest channel the project allows (nm)
MIN_L = 500

# Kit rule values in nm (areas in nm2), keyed by the rule name of the SKY130 design rules.
# A key joining two names is a value Magic's rule deck derives from both.
RULE = {
    "difftap.14": 290,          # MV diffusion width
    "difftap.15a": 300,         # MV diffusion spacing
    "difftap.15b": 370,         # MV n-diffusion to MV p-tap spacing
    "difftap.3": 270,           # MV diffusion to MV tap spacing
    "difftap.11": 130,          # MV p-tap to n-well spacing
    "difftap.17": 330,          # n-well overlap of MV p-diffusion
    "difftap.19": 330,          # n-well overlap of MV n-tap
    "difftap.20+difftap.19": 760,  # MV n-tap in n-well to MV p-tap spacing
    "poly.1a": 150,             # poly width
    "poly.2": 210,              # poly spacing
    "poly.7": 250,              # diffusion overhang of gate
    "poly.8": 130,              # poly overhang of gate
    "licon.1": 170,             # contact width
    "licon.2": 170,             # contact spacing
    "licon.5a": 40,             # diffusion overlap of contact
    "licon.5c": 60,             # diffusion overlap of contact, one direction
    "licon.7": 120,             # tap overlap of contact, one direction
    "licon.8": 50,              # poly overlap of poly contact
    "licon.8a": 80,             # poly overlap of poly contact, one direction
    "licon.11": 55,             # diffusion contact to gate
    "licon.14": 190,            # poly contact to diffusion
    "licon.9+psdm.5a": 235,     # poly contact to p-diffusion
    "li.1": 170,                # local interconnect width
    "li.3": 170,                # local interconnect spacing
    "li.5": 80,                 # local interconnect overlap of contact, one direction
    "li.6": 56100,              # local interconnect area
    "mcon.1": 170,              # mcon width
    "mcon.2": 190,              # mcon spacing
    "met1.1": 140,              # metal1 width
    "met1.2": 140,              # metal1 spacing
    "met1.4": 30,               # metal1 overlap of mcon
    "met1.5": 60,               # metal1 overlap of mcon, one direction
    "met1.6": 83000,            # metal1 area
    "via.1a+2*via.4a": 260,     # via1 as Magic draws it
    "via.5a-via.4a": 30,        # metal1 overlap of drawn via1, one direction
    "met2.5-met2.4": 30,        # metal2 overlap of drawn via1, one direction
    "met2.1": 140,              # metal2 width
    "met2.2": 140,              # metal2 spacing
    "via2.1a+2*via2.4": 280,    # via2 as Magic draws it
    "via2.4": 45,               # metal2 overlap of drawn via2, one direction
    "met3.4": 25,               # metal3 overlap of drawn via2
    "met3.1": 300,              # metal3 width
    "met3.2": 300,              # metal3 spacing
    "nwell.1": 840,             # n-well width
    "nwell.2a": 1270,           # n-well spacing
    "nwell.5a": 400,            # n-well overlap of deep n-well, outside its edge
    "nwell.6": 1030,            # deep n-well enclosure of an n-well hole
}

# MiM capacitor and the metals above it, as Magic's sky130A rule deck gives them, in nm
# but for the ratio capm.6. Contact values are Magic's drawn sizes, which hold the via3
# cut and its 60 nm border.
MIM_RULE = {
    "capm.1": 1000,             # MiM cap width
    "capm.2a": 840,             # MiM cap spacing
    "capm.3": 140,              # metal3 surround of MiM cap
    "capm.4-via3.4": 80,        # MiM cap surround of its contact
    "capm.5-via3.4": 80,        # MiM cap to via3
    "capm.6": 20,               # longest to shortest side of a MiM cap
    "via3.1+2*via3.4": 320,     # via3 and MiM cap contact as Magic draws them
    "via3.5-via3.4": 30,        # metal3 overlap of drawn via3, one direction
    "met4.3-via3.4": 5,         # metal4 overlap of drawn via3 and MiM cap contact
    "met4.1": 300,              # metal4 width
    "met4.5b": 400,             # metal4 spacing to metal4 wider than 3 um
}
