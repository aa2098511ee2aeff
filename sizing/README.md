Run `python3 sizing/size_ota.py` to print the kit probe figures at tt, ss -40 C and ff 85 C behind the device sizes of cells/ota.sch and cells/bias.sch.
