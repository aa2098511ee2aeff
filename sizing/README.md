Run `python3 sizing/size_ota.py` to print the kit probe figures at tt, ss -40 C, ff 85 C and sf 85 C (the sf_hot_low_supply crossing) behind the device sizes of cells/ota.sch and cells/bias.sch.
