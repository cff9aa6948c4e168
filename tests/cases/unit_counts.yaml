# Requests with unit counts other than the library default: they must build and pass the
# kit's DRC and LVS like the shipped cells (issue 3).
cells:
  # counts the request check offers (ixshift/cells/units.yaml), one per family with units that
  # `make sweep`'s DRC/LVS (tests/test_sweep.py: the up-shifter at drive 1 and both clamps, their
  # first 7 offered counts) does not hold.  Earlier rows asked for counts no longer offered
  # (up-shift drive 2 lv_units 4, isolate-to-0 drive 1 hv_units 6, isolate-to-1 drive 2
  # hv_units 7): refused now, as tests/test_unit_range.py checks for every count not offered.
  - {function: up-shift, drive: 2, hv_units: 13}
  - {function: enable-gated-up-shift, drive: 2, hv_units: 16}
  - {function: down-shift, drive: 1, hv_units: 12}
  - {function: inv, supply: lv, drive: 2, lv_units: 3}
  - {function: buf, supply: hv, drive: 4, hv_units: 9}
  # the cells the harnesses need
  - {function: tap, supply: lv}
  - {function: tap, supply: hv}
  - {function: fill, supply: lv, sites: 1}
  - {function: fill, supply: lv, sites: 2}
  - {function: fill, supply: lv, sites: 4}
  - {function: fill, supply: lv, sites: 8}
  - {function: fill, supply: hv, sites: 1}
  - {function: fill, supply: hv, sites: 2}
  - {function: fill, supply: hv, sites: 4}
  - {function: fill, supply: hv, sites: 8}
  - {function: inv, supply: lv, drive: 1}
  - {function: inv, supply: hv, drive: 1}
