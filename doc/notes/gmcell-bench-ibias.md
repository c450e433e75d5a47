# gmcell: testbench coupling through ibias

The first testbench ran the gm, output-resistance and common-mode cells from one bias master. All AC sources are active in each .ac run, so the 1 A injections of the other cells swung the shared ibias line by about 0.3 V at 40 MHz. This reached the driven cell through its bias replicas and read its gm up to 10% wrong, with the largest error at ss_cold.

Every cell in the testbench then got its own bias master. Since the bias moved into the shared gmbias block, every group of cells in the testbench has its own bias master, gmbias and VM reference, and the start-up groups carry five more cells on their gmbias, as the chain does. In the chip, ibias is shared by every block, so large common-mode disturbances on one block reach the others through the mirrors. The gm-cell is driven differentially, which keeps its share small.
