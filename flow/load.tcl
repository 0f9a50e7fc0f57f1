# Libraries of both corners, the design and its constraints

define_corners slow fast
foreach library $::env(ZSS_SLOW_LIBS) {
  read_liberty -corner slow $library
}
foreach library $::env(ZSS_FAST_LIBS) {
  read_liberty -corner fast $library
}
read_db $::env(ZSS_ODB)
read_sdc $::env(ZSS_SDC)
