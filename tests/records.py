"""Synthetic whole-circuit records in the layout that the decks write."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

VDD = 1.2
ROOT = Path(__file__).resolve().parent.parent


def run_post(folder, *arguments, vdd=VDD, settings=None):
    """Runs a post script on a run folder as signoff does, with its figures and its output.

    settings adds variables to the script's environment, and a value of None removes one.
    """
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    for name, value in (settings or {}).items():
        environment.pop(name, None)
        if value is not None:
            environment[name] = value
    done = subprocess.run([sys.executable, *arguments], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures, done.stdout + done.stderr
FIRST_FRAME = 3.25e-6
FRAME = 4e-6
FINE_STEP = 5e-9
HELD = 5e-3                 # default held top-plate difference, sign alternating by cycle


def default_held(frame, cycle):
    return HELD * (-1) ** cycle


def write(path, codes, inputs, pointers=None, frame_starts=None, extra=None, step=5e-9, decisions=None):
    """A record whose frames convert the given inputs to the given codes.

    Each frame has a comparator clock pulse in the second half of cycles 4 to 13. The
    held top-plate difference is valid around the pulse's rise and changes sign 60 ns
    later, so a reading at the wrong edge disagrees with every decision. decisions maps
    (frame, cycle) to (held volts, decided sign), where sign 0 leaves the latch unresolved.
    """
    pointers = pointers if pointers is not None else [index % 31 for index in range(len(codes))]
    frame_starts = frame_starts if frame_starts is not None else [FIRST_FRAME + FRAME * index for index in range(len(codes))]
    decisions = decisions or {}
    cycle = measure.CYCLE
    stop = frame_starts[-1] + 16 * cycle
    fine = [np.arange(start - cycle, start + 16 * cycle, FINE_STEP) for start in frame_starts]
    time = np.unique(np.concatenate([np.arange(0, stop, step), *fine]))
    time = time[time < stop]
    track_b = np.full_like(time, VDD)
    done = np.zeros_like(time)
    bits = np.zeros((10, time.size))
    pointer_bits = np.zeros((5, time.size))
    source = np.zeros_like(time)
    clock = np.zeros_like(time)
    top = np.zeros_like(time)
    comp_p = np.zeros_like(time)
    op = np.full_like(time, VDD)
    on = np.full_like(time, VDD)
    for frame, (start, code, pointer, level) in enumerate(zip(frame_starts, codes, pointers, inputs)):
        track_b[(time >= start) & (time < start + 4 * cycle)] = 0
        source[time >= start - cycle] = level
        update = start + 15 * cycle
        done[(time >= update) & (time < update + cycle)] = VDD
        for bit in range(10):
            bits[9 - bit, time >= update] = VDD * ((code >> bit) & 1)
        for bit in range(5):
            pointer_bits[4 - bit, time >= start] = VDD * ((pointer >> bit) & 1)
        for step_cycle in range(4, 14):
            rise = start + step_cycle * cycle + cycle / 2
            fall = rise + cycle / 2
            held = default_held(frame, step_cycle)
            held, sign = decisions.get((frame, step_cycle), (held, 1 if held > 0 else -1))
            high = (time >= rise) & (time < fall)
            clock[high] = VDD
            top[(time >= rise - cycle / 2) & (time < rise + 60e-9)] = held
            top[(time >= rise + 60e-9) & (time < fall)] = -held
            decided = (time >= rise + 60e-9) & (time < fall)
            if sign == 0:
                op[decided] = on[decided] = VDD / 2
            else:
                op[decided], on[decided] = (VDD, 0) if sign > 0 else (0, VDD)
                comp_p[time >= rise + 60e-9] = VDD if sign > 0 else 0
    columns = {"v(source_p)": 0.5 + source / 2, "v(source_n)": 0.5 - source / 2,
               "v(xmacro.track_b)": track_b, "v(done)": done}
    columns.update({name: bits[index] for index, name in enumerate(measure.CODES)})
    columns.update({name: pointer_bits[index] for index, name in enumerate(measure.POINTERS)})
    probe = measure.COMPARATOR
    columns.update({probe["top_p"]: 0.25 + top / 2, probe["top_n"]: 0.25 - top / 2, probe["clock"]: clock,
                    probe["comp_p"]: comp_p, probe["comp_n"]: VDD - comp_p, probe["op"]: op, probe["on"]: on})
    columns.update(extra(time) if extra else {})
    names = list(columns)
    data = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(["time", *names]), comments="")
