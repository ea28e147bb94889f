"""What the steps found about one cell: the checks, the gates and what the writing left out."""

from __future__ import annotations

from dataclasses import dataclass, field

from . import gates
from .checks import Check, StepCheck
from .held_out import HeldOut
from .kit_gate import KitJudgement


@dataclass
class Written:
    """What the writing left out and wrote beside the tables."""

    missed: list[tuple[str, str]] = field(default_factory=list)     # miss rows, name and reason
    left_out: set[int] = field(default_factory=set)                  # ids of the table uses taken out
    cleared: list[str] = field(default_factory=list)                 # outputs without internal_power
    limits: dict[str, tuple[float, float]] = field(default_factory=dict)


@dataclass
class Findings:
    """Everything a step found about one cell, by edge key where it belongs to an edge."""

    worst: dict[tuple, list[Check]] = field(default_factory=dict)
    steps: dict[tuple, StepCheck] = field(default_factory=dict)
    held: dict[tuple, dict[int, list[HeldOut]]] | None = None
    residual: dict[tuple, dict[str, float]] = field(default_factory=dict)
    kit: KitJudgement = field(default_factory=KitJudgement)
    written: Written = field(default_factory=Written)
    gate_bounds: gates.Gates | None = None
    seed: int = gates.SEED
    # gates that did not run on the tables written, each with its reason
    not_run: list[str] = field(default_factory=list)
