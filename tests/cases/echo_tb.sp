echo_tb: figures echoed by a bench
v1      a       0       1.2
r1      a       0       1k
.control
op
let i_ma = -i(v1)*1e3
echo "i_ma = $&i_ma"
foreach k 1 2
  if $k = 1
    echo "first = $&i_ma"
  end
  if $k = 2
  ECHO "second_v = $&i_ma"
  end
end
echo "i_ma = $&i_ma"
echo done
.endc
.end
