# gmcell: slow bias after a supply ramp

After a 20 ns supply ramp the first cut took several hundred ns to bias up. The nfet tail master was still at 20 mV after 100 ns, and the signal gates were 50 mV short of their bias after 600 ns.

The tails were L = 2 devices with about 5 pF of gate on the pfet tail line, charged by a single 10 uA ibias unit. The gate bias lines also charge the coupling capacitors through 40 kohm from a 10 uA replica.

We shortened the tails to L = 1 with half the width, fed the two tail masters and the two gate replicas with 20 uA each (two units), and kept the replica densities. The common mode then landed within 15 mV of its final value 200 ns after the ramp at every corner. A differential kick of about 0.9 V applied during the ramp decays with no latch, because the crossed CM inverters never outweigh the diode-connected ones.

The masters and replicas now sit in the shared gmbias block (see the note on the shared bias). There the common mode settles within 10 mV 73.0 ns after the ramp at tt, 95.0 ns at ss_cold and 77.5 ns at ff_hot, and at most 95.8 ns (fs_hot) over the crossed corners, and the kick decays to 27% between 300 ns and 1 us at tt and 44% at ss_cold (gmcell bench, commit 332ef83, schematic).
