# model bench: runs at three corners shared one logic build folder

## Cause

The model bench runs the RTL cases around its fitted parameters through the logic harness, which built and logged into `build/logic` whatever the run. With the model bench at tt, ss and ff side by side, as `signoff run` starts them, the ff run read another corner's half-written results and stopped with `no figures from presets_600, presets_700, presets_800` (`signoff sim signoff/aarphi.toml model --corner ff`, commit 6da0969, beside the tt and ss runs).

## Fix

The harness takes a build folder, and the model bench gives it one inside its own run folder. The ff run then completed (commit 4bdd9da), and the clean-clone `.ci/run` of commit 41a190d ran all three corners and the planted loop-capacitor fault side by side.
