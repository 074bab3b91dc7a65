* a divider noted in Latin-1, 2 µA at 1.8 V
.subckt wurx_latin TOP BOT
R1 TOP BOT 900k
.ends wurx_latin
