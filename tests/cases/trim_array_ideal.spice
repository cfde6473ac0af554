* Ideal trim array for the trim_array bench test: 2 fF units, a 62 fF series
* capacitor, and 0.25 fF from bit 4's plate straight into TOP.  By hand every
* code adds 2 * 62 / (62 + 62) = 1 fF, and bit 4 adds 0.25 fF more.  The
* switches are 10 ohm conductances, off at 1e-15 S.
.subckt trim_array BP TOP VCM VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4
C0 MID P0 2f
C1 MID P1 4f
C2 MID P2 8f
C3 MID P3 16f
C4 MID P4 32f
CS MID TOP 62f
CB4 P4 TOP 0.25f
BB0 P0 BP I = V(P0,BP) * (V(CODE0,VSS) > 1.65 ? 0.1 : 1e-15)
BV0 P0 VCM I = V(P0,VCM) * (V(CODEB0,VSS) > 1.65 ? 0.1 : 1e-15)
BB1 P1 BP I = V(P1,BP) * (V(CODE1,VSS) > 1.65 ? 0.1 : 1e-15)
BV1 P1 VCM I = V(P1,VCM) * (V(CODEB1,VSS) > 1.65 ? 0.1 : 1e-15)
BB2 P2 BP I = V(P2,BP) * (V(CODE2,VSS) > 1.65 ? 0.1 : 1e-15)
BV2 P2 VCM I = V(P2,VCM) * (V(CODEB2,VSS) > 1.65 ? 0.1 : 1e-15)
BB3 P3 BP I = V(P3,BP) * (V(CODE3,VSS) > 1.65 ? 0.1 : 1e-15)
BV3 P3 VCM I = V(P3,VCM) * (V(CODEB3,VSS) > 1.65 ? 0.1 : 1e-15)
BB4 P4 BP I = V(P4,BP) * (V(CODE4,VSS) > 1.65 ? 0.1 : 1e-15)
BV4 P4 VCM I = V(P4,VCM) * (V(CODEB4,VSS) > 1.65 ? 0.1 : 1e-15)
.ends
