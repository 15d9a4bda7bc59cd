* ============================================================================
* switches_loads.inc    resistors in place of the electrode switches
* ============================================================================
* Each test current flows through a resistor of known value where its switch
* would be: r_nd from WE to VSS, r_recm from VCM to RE, r_idle from WE to VCM
* and r_reg from RE to VSS.
VDDH vddh 0    3.3
VCMS vcms 0    0.825
ISLA vddh awe  {i_nd}
RND  awe  0    {r_nd}
ISLB are  0    {i_recm}
RRCM vcms are  {r_recm}
ISLC vddh bwe  {i_idle}
RIDL bwe  vcms {r_idle}
ISLD vddh bre  {i_reg}
RREG bre  0    {r_reg}
