# LNTA mirror ratios with multi-finger devices

The gm-stage currents are copies of one reference finger at 50 uA. The nfet and pfet halves of each inverter must carry the same current, because any difference flows into the sampler's common-mode inverters and moves the output level away from VM.

## What was seen

With the gm devices drawn as single instances with nf=25 and a one-finger reference of the same finger width, the nfet half carried 708 uA and the pfet half 532 uA at tt. The output sat at 0.57 V instead of 0.77 V and the output resistance fell to about 3 kohm.

## Cause

The PDK models do not treat a device with nf fingers as nf copies of one finger. At a finger width of 1.2 um, an nf=25 nfet_01v8_lvt carries 35% more current than 25 single 1.2 um devices at the same bias. Above about 6 um the difference falls to a few percent.

## Fix

- Each gm device is ten separate instances of the reference finger (6 um nfet, 12 um pfet), so the ratio is exact in the model.
- The pfet reference is fed by a copy of one nfet gm finger with its own cascode, so the pfet half follows the nfet half and not a second mirror path.
- The pfet gm fingers use L=0.5 and the pfet cascode is 40 um wide. At L=0.35 the reference cascode was pushed close to triode by the low gate drive of the gm finger, and the ratio moved by 10%.

The imbalance was -18 uA at tt, -2 uA at ss_cold and -73 uA at ff_hot, the last because the pfet reference was in triode there. Since the pfet gm fingers and their reference became standard-Vt pfets (see the note on the pfet reference headroom) it is 1.6 uA at tt, 8.1 uA at ss_cold and -4.5 uA at ff_hot (schematic, testbench lnta).
