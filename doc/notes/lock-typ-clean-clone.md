# make lock-typ on a clean clone found no core GDS

- Seen: `make lock-typ` on a clean clone of b7e6811 with an empty HOME ended at once with "the loop
  bench failed (exit 1)": the loop bench at tt reported "layout of hk_vco_core: there is no file
  build/gds/hk_vco_core.gds", so every loop row had no value.
- Cause: the target depended on check-env alone; the core's GDS, which signoff extracts for the loop
  bench, is built by the layout target, which only `make test` named.
- Fix: lock-typ depends on layout too (9b3b5dc). Shown by: `make lock-typ` on a clean clone of 9b3b5dc
  with an empty HOME, 83 minutes alone, rc 0, locked = 1 (doc/notes/ci-machine-speed.md).
