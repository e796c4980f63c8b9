Registers
=========

The register block of ``hydas_byte`` is reached through a port of 32-bit words
on ``clk``, and ``reg_addr`` is a word address. CTRL and STATE are kept in the
``clk`` domain, so that idle can be left while the word clock is stopped. Every
other register is kept in the word clock domain, next to the training core.

Access
------

The master drives ``reg_addr`` (and ``reg_wdata`` for a write), asserts
``reg_we`` or ``reg_re``, and holds all of them until ``reg_ready`` is high
for one ``clk`` cycle. In the cycle after ``reg_ready`` the strobes must be
low or carry the next access. A write takes effect and a read returns its data with
``reg_ready``. ``reg_rdata`` reads as zero after a write.

CTRL and STATE, and every unmapped address, answer one ``clk`` cycle after the
request. Unmapped addresses read as zero and ignore writes. Any other register
is reached through a request toggle that crosses into the word clock domain
through a two-flop synchroniser, and an acknowledge toggle that crosses back
the same way. The address and write data are not synchronised, because the
master holds them until ``reg_ready``. Such an access takes six to eight
``clk`` cycles while the word clock runs.

While CTRL.IDLE is set, an access to a word clock register completes in one
``clk`` cycle, reads return zero and writes are dropped, because the stopped
word clock would never answer. After IDLE is cleared, an access waits until
the word clock runs again.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 14 54

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x000
     - CTRL
     - rw
     - 0x0
     - 0 TRAIN: writing 1 runs the full training. Reads 1 while the request
       waits to be started. 1 IDLE: 1 enters idle, 0 leaves it and runs the
       retrain. 2 HS: half speed, and any change runs the full training.
   * - 0x001
     - STATE
     - ro, bit 3 w1c
     - 0x0
     - 0 BUSY: a training or retrain runs or has been asked for. 1 DONE: the
       last training or retrain finished (low while BUSY). 2 IDLE_ACTIVE.
       3 OVERFLOW: sticky, set when the read data FIFO dropped words, cleared
       by writing 1.
   * - 0x002
     - WAIT
     - rw
     - 0x18
     - 5:0 probe wait in word clocks (24)
   * - 0x003
     - TIMEOUT
     - rw
     - 0x0027010A
     - 9:0 evaluations of a training from reset (266), 25:16 evaluations of
       a retrain (39)
   * - 0x004
     - WEIGHTS
     - rw
     - 0x0
     - 1:0 lower, 3:2 mid and 5:4 upper level, each the log2 of its weight
       (0 to 2). A field written as 3 is stored as 2. The weights set the
       simplex's objective, and the finish breaks ties of the worst margin
       by the weighted sum of the margins.
   * - 0x005
     - DELAY
     - ro
     - core
     - 5:0 trained DLY code
   * - 0x006
     - WORDS
     - ro
     - core
     - 19:0 word clocks of the last training or retrain

Each DQ bit n (0 to 7) has a block of read-only registers at
0x040 + 0x20·n. Slicer s is bank·3 + level, with level 0 lower, 1 mid and
2 upper. Codes of the density and margin registers are signed. Their reset
values are those of the training core.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Offset
     - Name
     - Fields
   * - 0
     - BIT_STATUS
     - 0 TIMEOUT, 1 MARGIN_LOW (worst margin not above zero), 2 TRIM_RAIL
   * - 1
     - BIT_BOOST
     - 2:0 CTLE boost code
   * - 2 + s
     - BIT_CODE
     - 6:0 DAC code of slicer s
   * - 8 + s
     - BIT_ZERO
     - 6:0 trimmed zero of slicer s
   * - 14 + s
     - BIT_DENSITY
     - 7:0 density code of slicer s, relative to its zero
   * - 20
     - BIT_MARGIN
     - 7:0 lower, 15:8 mid, 23:16 upper level
   * - 21
     - BIT_EVALS
     - 9:0 simplex evaluations

Offsets 22 to 31 of each block are unmapped.

Training, idle and half speed
-----------------------------

A training from reset starts by itself: ``start_train`` is high for the word
clock that follows the first word clock edge after the word clock reset is
released. Writing CTRL.TRAIN, or changing CTRL.HS, starts
another. The request is carried to the word clock domain as a toggle with an
acknowledge, so two requests can never merge into one edge, and STATE.BUSY is
held from the write until the core reports busy.

Setting CTRL.IDLE drives ``en`` low. The bias and the strobe clocks stop, so
``ck250`` and the word clock stop, and every code stays in its register.
Clearing IDLE drives ``en`` high, and the retrain request is delivered to the
core as soon as the word clock runs again. The core then waits 64 word clocks
for the bias before the seeded retrain. Requests wait while IDLE is set. A
training asked for in idle (TRAIN, or a change of HS) therefore replaces the
retrain at the exit, and a retrain is not asked for when an earlier request
has not yet started. Idle should be entered only while STATE.BUSY is low,
because a training stopped by idle is resumed by the retrain at the exit and
not run again from reset.

``hs`` follows CTRL.HS directly. Entering or leaving half speed runs the full
training, because a delay code gives another phase once the delay line's unit
doubles.

Joined to the receiver
----------------------

For DQ bit n, ``hydas_byte`` meets that bit's ``hydas_rx`` as below, with b the
bank (0 for the CLK0 bank, xbank0; 1 for the CLK1 bank, xbank1), l the level
(0 lower, 1 mid, 2 upper), k the demux slot (0 the oldest of the four) and j
a bit of a code. ``hydas_rx_demux`` retimes both banks on CLK1, so the CLK1
bank's decision is the older of each pair of UIs.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - ``hydas_byte``
     - ``hydas_rx``
   * - ``q[n][(3b + l)·4 + k]``
     - Qbl_k
   * - ``dac_code[n][3b + l][j]``
     - Cbl_j
   * - ``boost[n][j]``
     - BSTj
   * - ``trim[n]``
     - TRIM
   * - ``dly[j]``, ``hs``, ``en``
     - DLYj, HS, EN, the same for the byte's eight bits
   * - ``ck250``
     - CK250, from the byte's one strobe

Read data
---------

Each DQ bit gives one 32-bit word of ``rd_data`` per word clock, with
``rd_valid`` high in the ``clk`` cycle in which the words are new. Symbol u of
the word (u = 0 earliest, decision u/2 of bank 1 − u mod 2) is in bits 2u+1 to 2u,
Gray coded (00, 01, 11, 10 for symbols 0 to 3). A thermometer bubble is
decoded from the mid slicer and the outer slicer on its side. The words cross
into ``clk`` through a four-entry FIFO with Gray-coded pointers. Its writer
never stalls, and its reader takes a word whenever the synchronised write
pointer is ahead. When that pointer is three or more words ahead, the writer
has caught up with the reader, so every visible word is dropped and
STATE.OVERFLOW is set. Words read in the two cycles before that can already
be overwritten.
