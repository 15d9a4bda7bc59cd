* ============================================================================
* kpc_cref.spice    comparator reference filters for VTH and VCM
* ============================================================================
.subckt kpc_cref VSS VTH VCM VTHF VCMF

* VTH and VCM reach S_2 through equal RC filters (50 kohm, 2 pF), so the
* StrongARM's 0.1 V kick on both top plates recovers through equal
* impedances whatever the pins' source impedances. Near the trip point the
* bottom-plate step is close to zero, so incomplete filter settling there
* is a gain error and not an offset.
XRFA VTH  VTHF VSS rhigh    w=0.5u  l=18.4u
XRFB VCM  VCMF VSS rhigh    w=0.5u  l=18.4u
XCFA VTHF VSS      cap_cmim w=36.5u l=36.5u
XCFB VCMF VSS      cap_cmim w=36.5u l=36.5u
.ends kpc_cref
