# IBIS file that led no tool to the AMI model

## Symptom

pyibis-ami's IBIS parser read both models of ibis/niaplex.ibs with an empty list of AMI executables (`IBISModel("ibis/niaplex.ibs").get_model("niaplex_pad_receive").dll_file` was empty). A channel tool that starts from the IBIS file would get a plain input buffer and never call the receive model. The file also said `[IBIS Ver] 5.1` above an .ami of AMI_Version 7.0.

## Cause

The generator wrote no [Algorithmic Model] section, so nothing in the file named the library or the .ami. The AMI model had only ever been run by the model bench, which loads the library by its path and never opens the IBIS file. The version line was left from the first IBIS cut, which had no AMI side. Rx_GaussianNoise, which the .ami uses, came with IBIS 7.0, so a 5.1 file does not define it.

While adding the section we found two traps. pyibis-ami reads `Executable Linux_gcc_x86_64 ...` without a warning and then lists no executable, because it takes the field after the compiler as the bit count. A tool also resolves the names against the folder of the .ibs, while `make ami` built the library into build/ami and the .ibs stayed in ibis/.

## Fix

ibis/make_ibis.py now writes `[IBIS Ver] 7.0`, which defines every reserved parameter in the .ami files and matches their AMI_Version. Each receive model carries

```
[Algorithmic Model]
Executable Linux_gcc_64 niaplex_rx.so niaplex_rx.ami
[End Algorithmic Model]
```

with bare file names. The ss_m20c receive model names niaplex_rx_ss_m20c.ami in the same way (ami-corner-reserved.md). The drive model has no AMI side. `make ami` copies ibis/niaplex.ibs into build/ami beside the library, the .ami files and the four parameter sets, so the folder can be handed over as it is.

tests/test_ibis.py checks the Executable lines through pyibis-ami's parser, on the committed file and on a synthetic one, and checks that the x86_64 spelling lists nothing. tests/test_ami.py builds `make ami` into a folder of its own, opens its .ibs with IBISModel, resolves the library and .ami from it, runs AMI_Init through them at tt_25c, ff_m20c and ss_m20c, and requires each far and neighbour column back through the corner's hybrid (area times the hybrid's DC gain of 0.5 to 0.9, within 0.5 %). A broken library name, .ami name or platform word must fail there.

## Runs

`make ibis IBIS_JOBS=2` rewrote ibis/niaplex.ibs in 38.4 CPU s. The three columns' tables came out identical to the committed ones, and the near-pad pulse check gave +0.24 % on the peak. Then `python3 -m pytest -q -n 2 tests/test_ami.py tests/test_ibis.py`.
