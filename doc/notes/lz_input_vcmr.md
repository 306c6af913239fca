# lz_input: a replica through the cascode cannot copy VCM once VCM is below NA + vdss

Cause: the first cut's replica (MNR's gate on its cascode's drain) needs VCM >= NA + vdss(MNC) +
50 mV. With OUT1 set apart from VCM, NA is ~REF1 / 2 and VCM falls to 0.25 V at ff 85 C:
prototype headroom run `p1/a8`: MNCR margin -0.12 V at ff_hot, -0.01 V at ss_hot. Without the
cascode, MNR's drain sits at VCM and MN's at NA, so the copy carries their difference.

Fix: VCMR is IN itself, low-passed by RFV (rhigh, ~1.9 MOhm) and CFV (5 pF): exact, no DC load on
IN (gates only on VCMR), 0.1 pA/rtHz at IN. VCMR - VCM < 0.01 mV at every corner
(lz_input_headroom.sp). The replica now serves the bias loop only: MPR/MPCR into a diode MNR mirrored
into MNS. At L = 1 um that 5:1 mirror moved with the drain-voltage difference (MNR at VGS, MNS at
SD): the stage current over the lz_bias sink varied +-7 % over corners and bent REF1's PTAT law
(prototype `p1/b4`); at L = 4 um +-2 % (`p1/b5`).
