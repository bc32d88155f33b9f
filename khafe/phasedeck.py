# ---------------------------------------------------------------------------
# phasedeck.py    phase bench and phase-table deck generator
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The model's table takes every eighth code and interpolates between them;
# the line's units are identical, so its steps are nearly even.
TABLE_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
SELECT_CODES = (63, 32, 0)
SELECT_HOLD  = (5, 4, 4)
SUPPLY_CODE = 32

# Skew trim codes of the table deck, measured at one phase code and select 0.
# The phase bench holds the trim at its nominal code.
SKEW_PHASE_CODE = 32
SKEW_NOMINAL    = 32
SKEW_CODES      = (0, 16, 32, 48, 63)


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

def hold(code):
    """Clock periods a code is held: the line must launch and empty its edges.

    At ss the odd edge leaves the last loaded stage 316 ps (code 0) to 501 ps
    (code 63) after its window's launching crossing, so every window keeps
    15 ps or more between that and the next code change.
    """
    return 3 if code <= 10 else 4 if code <= 53 else 5


def schedule(codes, supply):
    """Windows (change period, launch period, code, select, skew) and the last period.

    The bench (supply true) ends on the supply step, the table deck on the
    skew trim's windows. Every window launches at its code change, jumps and
    select changes included. Waiting two periods after a jump moved no instant
    at ss by more than 0.13 ps, less than the dividers' phase moves them
    (0.2 ps). Only the supply step waits, four periods, so that the trim's
    floating loads settle and both lowered windows launch with the dividers as
    in the reference.
    """
    windows = []
    k = 8
    for code in codes:
        windows.append((k, k, code, 0, SKEW_NOMINAL))
        k += hold(code)
    for code, length in zip(SELECT_CODES, SELECT_HOLD):
        windows.append((k, k, code, 1, SKEW_NOMINAL))
        k += length

    if supply:
        # reference, then two windows 10 mV lower
        for wait in (0, 4, 0):
            windows.append((k, k + wait, SUPPLY_CODE, 0, SKEW_NOMINAL))
            k += wait + 4
    else:
        # The skew windows all hold four periods, so each launches with the
        # dividers in the same state. The first divider loads ckd differently
        # on alternate edges, which moved the spacing by 0.3 to 0.5 ps.
        for skew in SKEW_CODES:
            windows.append((k, k, SKEW_PHASE_CODE, 0, skew))
            k += hold(SKEW_PHASE_CODE)
    return windows, k


def skew_windows(windows, count):
    """(skew code, window) of the skew trim's windows in rising code order."""
    found = {}
    for index, (change, launch, code, sel, skew) in enumerate(windows):
        if index >= count and (code, sel) == (SKEW_PHASE_CODE, 0) and change == launch:
            found.setdefault(skew, index)
    return sorted(found.items())


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def wrap(head, items, width=92, cont="+ "):
    lines, line = [], head + items[0]
    for item in items[1:]:
        if len(line) + len(item) + 1 > width:
            lines.append(line)
            line = cont + item
        else:
            line += " " + item
    lines.append(line)
    return lines


def code_sources(windows):
    names = [f"p{bit}" for bit in range(6)] + ["sel"] + [f"sk{bit}" for bit in range(6)]
    changes = {name: [] for name in names}
    start = {f"sk{bit}": (SKEW_NOMINAL >> bit) & 1 for bit in range(6)}
    previous = {name: start.get(name, 0) for name in names}
    first = dict(previous)
    for change, _, code, sel, skew in windows:
        value = {f"p{bit}": (code >> bit) & 1 for bit in range(6)}
        value["sel"] = sel
        value.update({f"sk{bit}": (skew >> bit) & 1 for bit in range(6)})
        for name in names:
            if value[name] != previous[name]:
                changes[name].append((change, value[name]))
                previous[name] = value[name]
    level = {0: "0", 1: "{vdd}"}
    lines = []
    for name in names:
        if not changes[name]:
            lines.append(f"V{name:<7} {name:<6} 0     {level[first[name]]}")
            continue
        items = [f"0 {level[first[name]]}"]
        last = first[name]
        for change, value in changes[name]:
            items.append(f"{{tcode({change})}} {level[last]} {{tcode({change})+tedge}} "
                         f"{level[value]}")
            last = value
        items[-1] += ")"
        lines += wrap(f"V{name:<7} {name:<6} 0     pwl(", items)
    return lines


def window_vectors(windows, skew=True):
    lines = []
    columns = (("change", 0), ("launch", 1), ("code", 2), ("sel", 3), ("skew", 4))
    for name, column in columns if skew else columns[:4]:
        lines += wrap(f"compose {name:<6} values ", [str(w[column]) for w in windows], width=88)
    return lines


# Bench clock sources shared by the generated decks, with single braces
# because the text goes in as a format value
CLOCK_SOURCES = '''Bckp     ckps   0     v = time < 73.125p
+                     ? pwl(time, 0, {ckmean}, 10.625p, {ckmean}, 29.375p, {ckhigh},
+                           73.125p, {ckhigh})
+                     : pwl(time - 73.125p - 125p*floor((time - 73.125p)/125p),
+                           0, {ckhigh}, 18.75p, {cklow}, 62.5p, {cklow},
+                           81.25p, {ckhigh}, 125p, {ckhigh})
Bckn     ckns   0     v = time < 73.125p
+                     ? pwl(time, 0, {ckmean}, 10.625p, {ckmean}, 29.375p, {cklow},
+                           73.125p, {cklow})
+                     : pwl(time - 73.125p - 125p*floor((time - 73.125p)/125p),
+                           0, {cklow}, 18.75p, {ckhigh}, 62.5p, {ckhigh},
+                           81.25p, {cklow}, 125p, {cklow})
Rckp     ckps   ckp   50
Rckn     ckns   ckn   50
Cckp     ckp    0     50f
Cckn     ckn    0     50f'''


def deck_text(table_only=False, tmax="2p"):
    """The phase bench (every code, select and supply) or the model's shorter table deck."""
    codes = TABLE_CODES if table_only else range(64)
    windows, end = schedule(codes, supply=not table_only)
    count = len(codes) + len(SELECT_CODES)
    if table_only:
        title = "Khafe phase tables: lane-loaded clock path at every eighth phase code"
        banner = "phase_table.sp    phase table deck of the model"
        schedule_note = (f"* Both phase delays take the same code: {', '.join(map(str, codes))}"
                         f"\n* at select 0, then {', '.join(map(str, SELECT_CODES))} at select 1, "
                         f"then {SKEW_PHASE_CODE} at select 0 while the\n* data skew trim takes "
                         f"{', '.join(map(str, SKEW_CODES))}.")
        window_note = "* One window a code, then the select windows and the skew windows."
        step = end + 10
    else:
        title = "Khafe phase bench: lane-loaded clock path over every phase code and the select"
        banner = "phase.sp    lane-loaded phase tables, span, steps and supply"
        schedule_note = ("* Both phase delays take the same code: 0 to 63 at select 0, then\n"
                         "* 63, 32 and 0 at select 1, then 32 for the supply step. The data\n"
                         "* skew trim stays at code 32.")
        window_note = (f"* Windows 0 to 63 sweep the codes, 64 to 66 take select 1, "
                       f"{len(windows) - 3} is the\n* supply reference and {len(windows) - 2} "
                       f"and {len(windows) - 1} run 10 mV lower.")
        step = windows[-2][0]
    skews = skew_windows(windows, count)
    fields = dict(skew_phase=SKEW_PHASE_CODE,
                  skew_windows=" ".join(str(index) for _, index in skews),
                  skew_codes=" ".join(str(skew) for skew, _ in skews))
    fields.update(title=title, banner=banner, schedule_note=schedule_note,
                  clock_sources=CLOCK_SOURCES,
                  window_note=window_note, sources="\n".join(code_sources(windows)),
                  vectors="\n".join(window_vectors(windows, skew=table_only)),
                  nwin=len(windows), kstep=step, kend=end, tmax=tmax, ntable=count,
                  reference=len(windows) - 3, low1=len(windows) - 2, low2=len(windows) - 1)
    body = COMMON + SKEW_TABLE if table_only else COMMON + FIGURES
    return (body + TAIL).format(**fields)


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

COMMON = r'''{title}
* ---------------------------------------------------------------
* {banner}
* ---------------------------------------------------------------
* Written by python3 -m khafe.phasedeck; edit the generator, not the deck.
* vdd, rscale, cscale and the temperature come from the corner header.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/khafe_clkrx.sp
.include ../circuits/khafe_phase.sp
.include ../circuits/khafe_div2.sp
.include ../circuits/khafe_rstsync.sp
.include ../circuits/khafe_slicer.sp
.include ../circuits/khafe_dac.sp
.include ../circuits/khafe_vth.sp

* ---------------------------------------------------------------
* schedule
* ---------------------------------------------------------------
* Rising mid-level crossing k of the bench clock is at 20 ps + k*125 ps.
* A code changes from tcode(k), settles before crossing k and is held
* until both edges launched there have left the last loaded stage.
* Changing it later moves the instants at the carries, by 0.7 ps at ss
* for a change 10 ps after the crossing, and breaks the span at ff.
.param tlead=15p tedge=5p
.func tcode(k) {{20p + k*125p - tlead}}
.csparam vddc={{vdd}}
.csparam tleadc={{tlead}}

* ---------------------------------------------------------------
* supplies
* ---------------------------------------------------------------
* vck feeds the whole clock path (receiver, both phase delays and the
* dividers) and drops 10 mV for the last two windows.
Vdd      vdd    0     {{vdd}}
Vck      vck    0     pwl(0 {{vdd}} {{tcode({kstep})}} {{vdd}} {{tcode({kstep})+20p}} {{vdd-10m}})

* ---------------------------------------------------------------
* 8 GHz clock, 50 ohm and pad per side
* ---------------------------------------------------------------
* Each side rests at its mean level until the first edge, as in the lane.
* 18.75 ps ramps give 15 ps from 10 to 90 %. The sides are behavioural
* sources because a repeating PWL source puts a breakpoint on every corner,
* and the short steps after them cost 15 % of the time points at ss.
.param ckmean=0.35 ckhigh=0.55 cklow=0.15
.csparam ckmeanc={{ckmean}}
{clock_sources}

* ---------------------------------------------------------------
* divider reset, phase codes and select
* ---------------------------------------------------------------
{schedule_note}
Vrst     rst    0     pwl(0 {{vdd}} 400p {{vdd}} 420p 0)
{sources}

* ---------------------------------------------------------------
* clock path as in the receive slice
* ---------------------------------------------------------------
* The deserialisers load only the divider outputs and are left out. The
* reset retimer, the dummy dividers on ckdb and ckmb and the dummy slicer
* on ckmb are those of the receive slice.
Xckrx    ckp ckn ck vck 0                                khafe_clkrx
Xpdata   ck p0 p1 p2 p3 p4 p5 sel sk0 sk1 sk2 sk3 sk4 sk5 ckd ckdb vck 0 khafe_phase
Xpmon    ck p0 p1 p2 p3 p4 p5 sel 0 0 0 0 0 vck ckm ckmb vck 0 khafe_phase
Xrsync   rst  ckd  ckdb rsd   vck 0                     khafe_rstsync
Xdiv4    ckd  rsd ck4  ck4b  vck 0                       khafe_div2
Xdiv2    ck4  rsd clk2g ck2b vck 0                       khafe_div2
Xmdiv4   ckm  rsd ckm4 ckm4b vck 0                       khafe_div2
Xmdiv2   ckm4 rsd ckm2 ckm2b vck 0                       khafe_div2
Xdiv4x   ckdb rsd ck4x  ck4xb  vck 0                     khafe_div2
Xmdiv4x  ckmb rsd ckm4x ckm4xb vck 0                     khafe_div2

* ---------------------------------------------------------------
* slicers with their trim and threshold DACs
* ---------------------------------------------------------------
* A fixed 50 mV input makes every slicer regenerate each cycle. Trims
* and threshold sit at code 32, which steers no current.
Vinp     sp     0     {{vdd/2+25m}}
Vinn     sn     0     {{vdd/2-25m}}
Vcmx     cmx    0     {{vdd/2}}
Xseven   sp sn ckd  tpe tne qe qeb vdd 0                 khafe_slicer
Xsodd    sp sn ckdb tpo tno qo qob vdd 0                 khafe_slicer
Xsmon    sp sn ckm  tpm tnm qm qmb vdd 0                 khafe_slicer
Xteven   ckd  0 0 0 0 0 vdd tpe tne vdd 0                khafe_dac
Xtodd    ckdb 0 0 0 0 0 vdd tpo tno vdd 0                khafe_dac
Xtmon    ckm  0 0 0 0 0 vdd tpm tnm vdd 0                khafe_dac
Xvth     ckm  0 0 0 0 0 vdd tpm tnm vdd 0                khafe_vth
Xsmonx   vdd  cmx ckmb tpx tnx qx qxb vdd 0               khafe_slicer

* The lane's step limit and charge tolerance, so that the instants come from
* the same integration; the default charge tolerance stops ff at the clock pads.
.options klu chgtol=1e-16

.control
* ---------------------------------------------------------------
* windows: code change, launching crossing, code and select
* ---------------------------------------------------------------
{window_note}
{vectors}
let nwin = {nwin}
let tstop = 20e-12 + {kend}*125e-12
let half = vddc/2
let mean = ckmeanc
let lead = tleadc

save v(ckps) v(ck) v(ckd) v(ckdb) v(ckm)
+ v(xpdata.n3) v(xpdata.n7) v(xpdata.n11) v(xpdata.n15)
+ v(xpdata.n19) v(xpdata.n23) v(xpdata.n27) v(xpdata.n31)
+ v(xpmon.n3) v(xpmon.n7) v(xpmon.n11) v(xpmon.n15)
+ v(xpmon.n19) v(xpmon.n23) v(xpmon.n27) v(xpmon.n31)
tran 0.5p $&tstop 0 {tmax}
rusage all

* ---------------------------------------------------------------
* sampling instants
* ---------------------------------------------------------------
* Every edge is followed from its launching crossing of the bench clock
* through every fourth stage, far less than a period apart, so it is never
* taken for the edge of another period. A hop that fails, or an edge
* still in the loaded stages at the next code change, voids the window.
let even = vector(nwin)
let odd = vector(nwin)
let mon = vector(nwin)
let duty = vector(nwin)
let good = vector(nwin)
let errors = 0
let j = 0
while j < nwin
  let good[j] = 1
  let tlaunch = 20e-12 + launch[j]*125e-12
  let tnext = tstop
  if j < nwin - 1
    let tnext = 20e-12 + change[j+1]*125e-12 - lead
  end

  * launching crossings
  let tfind = tlaunch - lead
  let trise = 0
  meas tran trise when v(ckps)=$&mean rise=1 td=$&tfind
  if abs(trise - tlaunch) > 1e-12
    let good[j] = 0
  end
  let tfall = 0
  meas tran tfall when v(ckps)=$&mean fall=1 td=$&trise
  let trise2 = 0
  meas tran trise2 when v(ckps)=$&mean rise=1 td=$&tfall

  * data even, data odd and monitor
  * At select 1 the even and monitor clocks rise on the falling clock
  * edge, and the odd clock on the next rising one.
  let path = 0
  while path < 3
    set stagenode = xpdata.n
    set out = ckd
    let tstart = trise
    let up = 1
    if path = 1
      set out = ckdb
      let tstart = tfall
      let up = 0
    end
    if path = 2
      set stagenode = xpmon.n
      set out = ckm
    end
    if sel[j] = 1
      let up = 1 - up
      let tstart = tfall
      if path = 1
        let tstart = trise2
      end
    end
    set dir = fall
    if up = 1
      set dir = rise
    end
    let thop = 0
    meas tran thop when v(ck)=$&half $dir=1 td=$&tstart
    if thop <= tstart
      let good[j] = 0
    end
    let stage = 3
    while stage < 32
      let tlast = thop
      meas tran thop when v($stagenode$&stage)=$&half $dir=1 td=$&tlast
      if thop <= tlast
        let good[j] = 0
      end
      let stage = stage + 4
    end
    if thop >= tnext
      let good[j] = 0
    end
    let tlast = thop
    let tout = 0
    meas tran tout when v($out)=$&half rise=1 td=$&tlast
    if tout <= tlast
      let good[j] = 0
    end
    if path = 0
      let even[j] = tout - trise
      let tlow = 0
      meas tran tlow when v(ckd)=$&half fall=1 td=$&tout
      if tlow <= tout
        let good[j] = 0
      end
      let duty[j] = 100*abs((tlow - tout)/125e-12 - 0.5)
    end
    if path = 1
      let odd[j] = tout - trise
    end
    if path = 2
      let mon[j] = tout - trise
    end
    let path = path + 1
  end

  if good[j] = 0
    let errors = errors + 1
    let c = code[j]
    let s = sel[j]
    echo "phase window $&j at code $&c and select $&s is void"
  end
  let j = j + 1
end

* ---------------------------------------------------------------
* phase tables
* ---------------------------------------------------------------
if errors = 0
  let j = 0
  while j < {ntable}
    let c = code[j]
    let s = sel[j]
    let te = even[j]*1e12
    let to = odd[j]*1e12
    let tm = mon[j]*1e12
    echo "khafe_phase_table data_even $&s $&c $&te"
    echo "khafe_phase_table data_odd $&s $&c $&to"
    echo "khafe_phase_table monitor $&s $&c $&tm"
    let j = j + 1
  end
end

'''

SKEW_TABLE = r'''* ---------------------------------------------------------------
* skew trim table
* ---------------------------------------------------------------
* Data phase code {skew_phase} at select 0, skew codes in rising order
compose skwin  values {skew_windows}
compose skcode values {skew_codes}
let nskew = length(skwin)
if errors = 0
  let i = 0
  while i < nskew
    let j = skwin[i]
    let c = skcode[i]
    let te = even[j]*1e12
    let to = odd[j]*1e12
    echo "khafe_phase_table skew_even 0 $&c $&te"
    echo "khafe_phase_table skew_odd 0 $&c $&to"
    let i = i + 1
  end
end

'''

FIGURES = r'''* ---------------------------------------------------------------
* span and steps at select 0
* ---------------------------------------------------------------
* The span is the longest strictly rising run of codes, and both figures
* take the worse of the monitor and the even data path.
let span = 1
let stepmax = 0
let path = 0
while path < 2
  let t = mon
  if path = 1
    let t = even
  end
  let best = 0
  let start = 0
  let k = 1
  while k < 64
    let d = t[k] - t[k-1]
    if abs(d) > stepmax
      let stepmax = abs(d)
    end
    if d <= 0
      let start = k
    end
    if t[k] - t[start] > best
      let best = t[k] - t[start]
    end
    let k = k + 1
  end
  if best < span
    let span = best
  end
  let path = path + 1
end

* ---------------------------------------------------------------
* even-odd spacing, duty cycle and select
* ---------------------------------------------------------------
let spacing = 0
let dutymax = 0
let selmax = 0
let j = 0
while j < {ntable}
  if abs(odd[j] - even[j] - 62.5e-12) > spacing
    let spacing = abs(odd[j] - even[j] - 62.5e-12)
  end
  if duty[j] > dutymax
    let dutymax = duty[j]
  end
  if sel[j] = 1
    let c = code[j]
    let e = abs(even[j] - even[c] - 62.5e-12)
    let o = abs(odd[j] - odd[c] - 62.5e-12)
    let m = abs(mon[j] - mon[c] - 62.5e-12)
    let selmax = max(selmax, max(e, max(o, m)))
  end
  let j = j + 1
end

* ---------------------------------------------------------------
* figures
* ---------------------------------------------------------------
* The supply figure needs the two lowered windows to agree, which shows
* that the step has settled.
if errors = 0
  let spanps = span*1e12
  let stepps = stepmax*1e12
  let insertion = even[0]*1e12
  let eoui = spacing/62.5e-12
  let selps = selmax*1e12
  echo "monotonic_span_ps = $&spanps"
  echo "step_max_ps = $&stepps"
  echo "insertion_delay_ps = $&insertion"
  echo "even_odd_ui = $&eoui"
  echo "sel_error_ps = $&selps"
  echo "duty_error_pct = $&dutymax"
  let supply = (even[{low2}] - even[{reference}])*1e12
  let drift = (even[{low2}] - even[{low1}])*1e12
  if abs(drift) < 0.2
    echo "supply_ps_per_10mv = $&supply"
  else
    echo "supply step not settled: $&drift ps between the lowered windows"
  end
end
'''

TAIL = r'''shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); s = s if 'ngspice' in s[1] else open('/proc/%s/stat' % s[3]).read().split(); print('%s %s %.3f' % ('cpu_minutes', chr(61), (int(s[13]) + int(s[14])) / 6000))"
.endc
.end
'''

def main(argv=None):
    parser = argparse.ArgumentParser(description="writes the phase bench deck")
    parser.add_argument("--out", default=str(ROOT / "benches" / "phase.sp"))
    args = parser.parse_args(argv)
    Path(args.out).write_text(deck_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
