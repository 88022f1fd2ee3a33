# Layout build: two builds at once deleted each other's PCell files

**Symptom.** A whole CI run on a clean clone of 7e979a4 failed in `signoff run signoff/core.toml`. The fault startup_gate_on_bias_ok was not caught, because its `make layout` had crashed. layout/core.py stopped while importing the kit's PCell library, with `FileNotFoundError: /tmp/via_stack_code_pre.py`. Three earlier CI runs of the same layout script had passed.

**Cause.** When the kit's PCell library is imported, it writes a preprocessed copy of each PCell module to a fixed name in the temporary folder (`tempfile.gettempdir()`), loads it, and deletes it. signoff builds the copies for its two core faults in parallel, so two imports shared those names, and one of them deleted a file that the other had not yet removed. It is a race. Three paired runs of the old script by hand, outside CI, did not hit it again.

**Fix.** Before importing the library, layout/core.py points Python's temporary folder at a folder of its own, which it removes when it exits. Three builds at once (two clones and the working tree) then passed. KLayout's LayoutDiff finds the four cells' geometry unchanged. The next whole CI run is the one that the closing note names.
