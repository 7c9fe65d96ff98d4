# Shared by tests/signoff_badinput.sh, tests/template_limits.sh and tests/views_limits.sh
# (sourced): copies of an input made bad, or edited, in a known way.
#   bad_copy KIND SRC DEST [SED]  DEST from SRC, KIND one of
#     removed  DEST is not there;  empty  DEST holds nothing;
#     cut      the first half of SRC (by lines; a binary file, .gds, by bytes);
#     garbled  SRC with the sed edit SED applied, which must change exactly one line.
#   edited SRC DEST SED N         DEST is SRC with the sed edit SED, which must change
#                                 exactly N lines.
# Each returns 1, with one line on stderr, when the copy cannot be made as stated.

edited() {
  local src=$1 dest=$2 sed_expr=$3 n=$4 got
  mkdir -p "$(dirname "$dest")"
  sed "$sed_expr" "$src" > "$dest" || { echo "edit of $src: sed '$sed_expr' failed" >&2; return 1; }
  got=$(diff "$src" "$dest" | grep -c '^>')
  [ "$got" -eq "$n" ] || { echo "edit of $src: '$sed_expr' changed $got lines, not $n" >&2; return 1; }
}

bad_copy() {
  local kind=$1 src=$2 dest=$3 size
  [ -s "$src" ] || { echo "bad_copy: no input $src to copy" >&2; return 1; }
  mkdir -p "$(dirname "$dest")"
  rm -f "$dest"
  case $kind in
    removed) ;;
    empty) : > "$dest" ;;
    cut)
      if [[ $src == *.gds ]]; then
        size=$(stat -c %s "$src"); head -c $((size / 2)) "$src" > "$dest"
      else
        head -n $(( $(wc -l < "$src") / 2 )) "$src" > "$dest"
      fi ;;
    garbled) edited "$src" "$dest" "$4" 1 ;;
    *) echo "bad_copy: unknown kind $kind" >&2; return 1 ;;
  esac
}

# garble_gds SRC DEST: SRC with the record type of its first XY record (a shape's
# coordinates) made unknown, the smallest break of one GDS record.
garble_gds() {
  "${PYTHON_EXE:-python3}" - "$1" "$2" <<'EOF'
import struct, sys
data = bytearray(open(sys.argv[1], 'rb').read())
p = 0
while p + 4 <= len(data):
    n, t = struct.unpack('>HH', data[p:p + 4])
    if t >> 8 == 0x10:        # XY
        data[p + 2] = 0x7f
        open(sys.argv[2], 'wb').write(data)
        sys.exit(0)
    if n < 4:
        break
    p += n
sys.exit('garble_gds: no XY record in %s' % sys.argv[1])
EOF
}
