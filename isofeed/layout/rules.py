"""Rules of the SG13G2 kit that the layouts repeat, in micrometres and square micrometres."""

# The names and values are those of the kit's PCell tech parameters in
# libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json. The DRC deck reports Cnt_a as Cnt.a.
# Mn and Vn are the rules of Metal2 and up and of Via2 and up, so Mn_a is M2.a and M3.a.

grid = 0.005  # manufacturing grid

# NWell
NW_e = 0.24  # NWell enclosure of an NWell tie

# Activ
Act_a = 0.15  # Activ width
Act_b = 0.21  # Activ space

# pSD
pSD_d1 = 0.03  # pSD space to N+ Activ in NWell
pSD_i = 0.30  # pSD enclosure of a PMOS gate

# GatPoly
Gat_a = 0.13  # GatPoly width
Gat_b = 0.18  # GatPoly space
Gat_c = 0.18  # GatPoly end cap over Activ
Gat_d = 0.07  # GatPoly space to Activ

# Cont
Cnt_a = 0.16  # Cont width
Cnt_c = 0.07  # Activ enclosure of Cont
Cnt_d = 0.07  # GatPoly enclosure of Cont
Cnt_e = 0.14  # Cont on GatPoly space to Activ
Cnt_f = 0.11  # Cont on Activ space to GatPoly

# Metal1
M1_a = 0.16  # Metal1 width
M1_b = 0.18  # Metal1 space
M1_c1 = 0.05  # Metal1 end cap enclosure of Cont

# Via1
V1_a = 0.19  # Via1 width
V1_c = 0.01  # Metal1 enclosure of Via1
V1_c1 = 0.05  # Metal1 end cap enclosure of Via1

# Metal2 and Metal3
Mn_a = 0.20  # metal width
Mn_b = 0.21  # metal space
Mn_c = 0.005  # metal enclosure of the via below
Mn_c1 = 0.05  # metal end cap enclosure of the via below
Mn_d = 0.144  # metal area

# Via2
Vn_a = 0.19  # Via2 width
Vn_b = 0.22  # Via2 space
Vn_c = 0.005  # Metal2 enclosure of Via2
Vn_c1 = 0.05  # Metal2 end cap enclosure of Via2
