Logta at the crossing corners
=============================

The four corners of the limits pair slow process with cold and fast
process with hot. The specified ranges also allow the crossings below, at
which each block's shortest bench was run once on the schematic, outside
CI, with ``signoff sim bench/crossings.toml BENCH --corner CORNER
--samples 0`` (``--at lp=1,0`` for ac and cmloop) at commit 86f2be0. These
are the runs that ``make crossings`` makes, one corner at a time.

Every figure below belongs to the circuit of commit 86f2be0, whose window
comparators had load fingers 1.2 um long in a 4:5 ratio and a 4 uA tail,
and whose detector had no hold-off. The comparator has since been rebuilt
with load fingers 2.4 um long in a 3:4 ratio and a 6.3 uA tail, and the
hold-off has been added (design notes 6.1 and 6.3). The present circuit
has not been run at the crossings, so the figures that depend on the
detector (extra detector edges, function errors and ``handover_cm``)
describe the earlier comparator. The earlier comparator's hysteresis and
trip points are not given, because they do not describe the present one.
The present figures at the corners of the limits are in the datasheet,
section 5.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 16 20

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.89 V
     - -40 C
     - typical
   * - ff_hot_low
     - ff
     - 1.71 V
     - 85 C
     - typical
   * - ff_rc_high
     - ff
     - 1.89 V
     - 85 C
     - high
   * - ss_rc_low
     - ss
     - 1.71 V
     - -40 C
     - low

1 Results
---------

The table gives each bench's worst figure at each crossing, against the
row of ``signoff/logta.toml`` that it stands for.

.. list-table::
   :header-rows: 1
   :widths: 24 14 15 15 15 15

   * - Figure (row, limit)
     - ss_cold_high
     - ff_hot_low
     - ff_rc_high
     - ss_rc_low
   * - gain, both modes (>= 55 dB)
     - 63.2 dB
     - 60.3 dB
     - 61.0 dB
     - 63.0 dB
   * - ugf, LP high (>= 10 MHz)
     - 27.5 MHz
     - 20.3 MHz
     - 21.7 MHz
     - 26.3 MHz
   * - phase_margin, both modes (>= 60 deg)
     - 78.4 deg
     - 72.4 deg
     - 72.7 deg
     - 78.5 deg
   * - ugf_flatness (<= 1.2)
     - 1.167
     - 1.195
     - 1.175
     - 1.153
   * - cm_phase_margin, both modes (>= 55 deg)
     - 71.1 deg
     - 67.8 deg
     - 67.6 deg
     - 71.8 deg
   * - cmfb_target_error (-5 to 5 mV)
     - -2.0 to 5.9 mV
     - -1.6 to 4.6 mV
     - -1.3 to 5.2 mV
     - -4.8 to 5.3 mV
   * - extra detector edges (0)
     - 0
     - 0
     - 0
     - 0
   * - power, LP high and LP low
     - 0.255, 0.362 mW
     - 0.247, 0.349 mW
     - 0.279, 0.395 mW
     - 0.223, 0.317 mW
   * - function errors (0)
     - 0
     - 0
     - 0
     - 0
   * - handover_cm (<= 10 mV)
     - 13.3 mV
     - 13.0 mV
     - 16.6 mV
     - 12.8 mV

Every block of that circuit worked at the four crossings. Two rows are
missed there. The common-mode loop targets lie up to 0.9 mV outside their
5 mV band at ss_cold_high, ff_rc_high and ss_rc_low, and the hand-over
excursion is 12.8 to 16.6 mV, as in the open ``handover_cm`` row. The
crossings were run on the schematic only, where the core's multi-finger
instances move the loop targets by a few mV against the extracted core
(design note 4.19), and the cause of the target misses was not looked
into further.
These crossings are not rows of the sign-off configuration, so their
misses are listed under ``crossings`` in ``signoff/pending``. The power
limit is set at tt only; at ff_rc_high LP low draws 0.395 mW.
