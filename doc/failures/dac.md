# DAC and auxiliary DAC failures

## Series midpoints pushed below ground

The first whole-ADC runs at ff_hot read codes up to 5 LSB away from the model, and the top-plate
residues showed step 10 at 0.19 mV instead of about 1.3 mV. The Cu/2 element (two units in series)
and the A halves of the auxiliary attenuators had their midpoints cleared to VSS while tracking.
When such a plate falls from VDEC to VSS, the midpoint falls by up to 0.4 V below ground, the
reset switch's drain junction conducts, and the step leaks away (0.85 mV of 1.3 mV left at tt,
0.35 mV at ff_hot). Midpoints of plates that rest at VDEC are now set to VDEC through a PMOS (gate
TRKB), so they move towards mid-rail; B-half midpoints stay cleared to VSS. A step of DM1 on one
side and DM0 on the other now reads -1.53 mV at tt and ff_hot for every input.
