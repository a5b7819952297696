print done
