# AMI reserved values of ss_m20c that no tool applied

## Symptom

At ss_m20c the parameter set holds 1.32 mV of slicer noise (Rx_GaussianNoise) and 1.67 mV of sensitivity (Rx_Receiver_Sensitivity). A tool running the model would apply 1.59 and 2.63 mV, the typ column of the .ami. The design review of the slice plan put the bench's eye at ss_m20c 30 to 33 % above what a tool would show. The model-specific `corner` parameter also defaulted to tt_25c whatever corner the tool ran.

## Cause

The reserved Rx parameters are Usage Info with three Corner columns (typ, min, max), and a tool applies those, never the values that AMI_Init returns. ss_m20c is none of the three columns, so its values were only in AMI_Init's output, which the bench read and a tool ignores. `corner` was a List parameter with a default, which a tool leaves at the default unless a person changes it.

## Fix

`corner` is now a Corner-format In parameter over tt_25c, ss_105c and ff_m20c, so it follows the simulation corner as the reserved values do. pyibis-ami's AMIParamConfigurator parses it and sends `(corner "ss_105c")` at min, and likewise for typ and max.

ss_m20c has an .ami file of its own, niaplex_rx_ss_m20c.ami, whose every column (the corner parameter's among them) is ss_m20c. pyibis-ami 10.1 takes the .ami of a model from its first Executable line for the platform (Model.get_ami_files), and the only choices that it offers are the model from the [Model Selector] and the corner column. An .ami of its own is therefore reached only through a model of its own. So the IBIS file has a third model, niaplex_pad_receive_ss_m20c, with the receive clamps and C_comp of an ngspice run at ss_m20c in every column, and an [Algorithmic Model] naming niaplex_rx_ss_m20c.ami. ami/make_tables.py writes both .ami files from the parameter sets (`python3 ami/make_tables.py --ami`).

benches/ami_check.py now reads the reserved values as a tool does, through AMIParamConfigurator at the column that carries the bench's corner, from the delivered .ami file. AMI_Init's own values are kept apart and no longer enter the eye. The bench fails when the .ami sends another corner than its own, or when a reserved value is missing or not a number.

## Runs

The configurator check was a short script on the regenerated .ami files (the values at typ, min and max). The unit tests are in tests/test_ami.py, with known .ami files in tests/cases/. The model bench run at ss_m20c after the change is in the datasheet's section on the AMI receive model.
