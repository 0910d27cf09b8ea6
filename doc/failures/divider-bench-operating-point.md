# divider: bench voided at the slow cold crossing

The divider bench at the slow and cold crossing (`signoff sim build/cfg/flops_cross.toml divider --corner ss_cold`) was voided on both input frequencies. Its log showed dynamic and true gmin stepping failing before source stepping found the operating point, and the bench fails on any line that says failed. Scratch operating points of parts of the deck showed that the two line stages alone already need gmin stepping there, and that the divider, converter and bias converge directly on their own.

Setting `gminsteps=0` to go straight to source stepping mended ss_cold but broke ff, where source stepping then failed. The bench now gives ngspice a `.nodeset` guess for the line stage outputs at their levels with the source low, and the operating point converges directly. The same crossing then gave a ratio of 8 at 600 and 800 MHz, 48.4% duty at 800 MHz and division at 1200 and 1600 MHz, and ff gave the same ratio with no stepping.
