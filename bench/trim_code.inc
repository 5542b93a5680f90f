* trim register holding .param code
.include trim_register.inc
vlevel0 level0 0 {code - 2 * floor(code / 2)}
vlevel1 level1 0 {floor(code / 2) - 2 * floor(code / 4)}
vlevel2 level2 0 {floor(code / 4)}
