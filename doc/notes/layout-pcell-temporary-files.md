# Layout build: the kit's PCell library and the shared temporary folder

## What was seen

signoff's tha run in CI failed on the shorted_footer fault with "the fault's build failed". The fault's `make layout` stopped, and the log quoted only make's own line. Four copies of the project running `make layout` side by side, as signoff's faults do, failed in 4 of 32 builds. Each failure was a layout script stopping on a missing file such as /tmp/ntap1_code_pre.py or /tmp/bondpad_code_pre.py.

## Cause

On import, the kit's PyCell library preprocesses each PCell module into NAME_pre.py in the system's temporary folder, imports it and removes it. Two processes importing at once share those names, so one removes the file that the other is about to read. A single build never meets it.

## Fix

layout/kit.py gives each process a temporary folder of its own before it imports the library, and removes it on exit. The same four copies then built 32 times out of 32. A test in tests/test_kit.py puts a folder named ntap1_code_pre.py in the temporary folder and draws a cmim. It fails without the fix. Each step of `make layout` now prints an error line that names it, because signoff quotes the first error line of a fault's build.
