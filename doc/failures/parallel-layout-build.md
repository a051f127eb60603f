# Fault builds side by side

In one CI run (fresh clone of a308b94) the divider fault was reported as not caught, because its
build failed: `make all` stopped in layout/ldo_core.py while the kit's PCell library was being
imported, with a missing file under the temporary directory. The same commit's spec rows all
passed, and the damper fault, built at the same time, was caught.

signoff builds the planted faults in parallel, and both builds run the layout script. On import,
the kit's PCell library writes a preprocessed copy of each PCell's source to the temporary
directory under a fixed name (for example pnpMPA_pre.py) and then loads it, so two imports at
once overwrite and read each other's files.

The layout script now points Python's temporary directory at a directory of its own before it
imports the library, and removes it at exit. The GDS it writes is unchanged (KLayout's
LayoutDiff reports the rebuilt file identical), and three pairs of builds run side by side in two
clones all passed.
