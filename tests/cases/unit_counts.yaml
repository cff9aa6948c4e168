# Requests with unit counts other than the library default: they must build and pass the
# kit's DRC and LVS like the shipped cells (issue 3).
cells:
  - {function: up-shift, drive: 1, hv_units: 10}
  - {function: up-shift, drive: 2, lv_units: 4}
  - {function: isolate-to-0, drive: 1, hv_units: 6}
  - {function: isolate-to-1, drive: 2, hv_units: 7}   # default 6: two NOR copies + 2
  - {function: inv, supply: lv, drive: 2, lv_units: 3}
  - {function: buf, supply: hv, drive: 1, hv_units: 3}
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
