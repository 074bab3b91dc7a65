set cell wurx_comparator
file delete build/gds/wurx_comparator.gds
set sizes {
    XINN1 {pfet_01v8_lvt 12 5}
}
