# ----------------------------------------------------------------------
# rules.py  Drawing rules of the kit in nm
# ----------------------------------------------------------------------

# Rule names are those of the kit's manual.

CONT = 160          # Cnt.a
ACT_ENC_CONT = 70   # Cnt.c
CONT_GATE = 110     # Cnt.f
POLY_SPACE = 180    # Gat.b
POLY_ENDCAP = 180   # Gat.c
POLY_ACT = 70       # Gat.d
POLY_ENC_CONT = 70  # Cnt.d
M1_END = 50         # M1.c1
M1_SPACE = 180      # M1.b
PFET_TAP = 330      # pSD.i with pSD.d1
NWELL_PDIFF = 310   # NW.c
NWELL_NTAP = 240    # NW.e
ACT_AREA = 122000   # Act.d, nm2
M1_AREA = 90000     # M1.d, nm2
VIA1 = 200          # V1.a with M2.c, as Magic draws it
VIA1_END = 45       # V1.c1 and M2.c1 beyond the drawn via
M2_WIDTH = 200      # M2.a
M2_SPACE = 210      # M2.b
PSD_TAP = 30        # pSD.c1, as Magic writes it around p-tap diffusion

# MIM capacitor between Metal5 and TopMetal1
MIM_WIDTH = 1140    # MIM.a
MIM_SPACE = 600     # MIM.b
M5_MIM = 600        # MIM.c
TM1_MIM = 600       # MIM.e
TM1_WIDTH = 1640    # TM1.a
TM1_SPACE = 1640    # TM1.b

# Area capacitance of cap_cmim in the kit's models, fF/um2
MIM_FF_PER_UM2 = 1.5

PAD = CONT + 2 * POLY_ENC_CONT
LINE = CONT + 2 * M1_END
STRIP_MIN_UM = (CONT + 2 * ACT_ENC_CONT) / 1000
L_MIN_UM = 0.13
W_MAX_UM = 20.0
L_MAX_UM = 10.0
