set cell wurx_reference
set sizes {
    XINN1 {pfet_01v8_lvt 12 5}
}
