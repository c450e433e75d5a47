# Image rejection lost to the enable transient

## What was seen

The first image run with mismatch (image bench, tt, four samples) gave 6.4 to 17.1 dB of image rejection, against 29.5 dB on the nominal schematic. The wanted gain was normal. A run of sample 1 with every stage saved showed stage 1 clean, but differential DC levels of 100 to 250 mV on the history nodes of stages 2 to 4 that were still decaying through the measurement window (stage 3 Q went from -252 mV at 26 ns to -48 mV at 126 ns). The decay has energy at 40 MHz, and it was read as a tone.

## Cause

With en low the clock generator held all four phases low, so every history node was on its own. The common-mode inverters cancel each other differentially, so the mismatch currents of the gm-cells and inverters set large differential offsets at the operating point (up to 150 mV at stage 1, more further on). When en rose, the rotation removed these offsets within a few ns, and the step reached the AC-coupled gm-cell gates, which recover with their bias time constant of 60 ns and more.

## Fix

While en is low the clock generator now holds all four phases high. Every rotating capacitor then joins the four nodes of its stage, and the mixer joins the two LNTA outputs, so each stage starts with no differential offset and en releases a balanced filter. The phase decode is a NAND3 with its third input tied high, followed by a NAND2 with the retimed enable, so the timing of the running phases is unchanged. The clock measurement checks that every phase is held high for the half LO period before en. The same image run then gave 28.9 to 31.2 dB on the four samples and 30.2 dB nominal (image bench, tt, schematic).
