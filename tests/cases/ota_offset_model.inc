* ============================================================================
* ota_offset_model.inc    clamp OTA with known offset, currents and G
* ============================================================================
* WE sits vos above VCM. The supply and bias sources carry idd, ibias,
* ibh and ibl. The probe sinks imax tanh(g vstep / imax) and its node x
* sits at 1.5 V + a1 vstep.
VCM  vcm   0     0.825
VWE  we    vcm   {vos}
RWE  we    0     1meg
VDDH vddh  0     3.3
VIDD vddh  vddho 0
IDD  vddho 0     {idd}
VIBH vddh  vddhb 0
IBH  vddhb 0     {ibh}
VDD  vdd   0     1.2
VIBL vdd   vddb  0
IBL  vddb  0     {ibl}
VBN  ibn   0     1
VIBD ibn   ibd   0
IBD  ibd   0     {ibias}

VCMG  vcmg 0    0.825
VSTEP inpg vcmg 0
VHOLD outg vcmg 0
.subckt ota_probe inp vcmg out
BX   x   0 v = 1.5 + a1*v(inp, vcmg)
RX   x   0 1meg
BOUT out 0 i = imax*tanh(g*v(inp, vcmg)/imax)
.ends
XG inpg vcmg outg ota_probe
