(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "ring")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sa_inv_1")
  (INSTANCE u1)
  (DELAY
   (INCREMENT
    (IOPATH A Y (DELTA::DELTA) (DELTA::DELTA))
   )
  )
 )
)
